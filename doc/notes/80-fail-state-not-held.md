# 80 Calibration failure not held

**Symptom.** In the logic bench's band_fail cases (target above every band, and below every band, tt) the sequencer entered FAIL for one cycle and then started the band search again. STATUS read band_fail as 0 and the calibration repeated without end, with the loop open.

**Cause.** The sequencer's case statement had no arm for FAIL, so the default arm, which sends an illegal state to RESTART, took it on the next edge.

**Fix.** FAIL has its own arm that holds it. The sequencer leaves FAIL only on an accepted ratio write or on standby, and band_fail stays readable until then.

**Run.** Logic bench (benches/logic.py), band_fail_case with side above and below, datasheet stand-in parameters at tt, before and after the fix.
