# 84 Gate open for a cycle after a ratio write in lock

**Symptom.** In band_fail_case/side=below on the tt record, the loop still locked at a ring 60 % fast (note 101), and the case's ratio write then reached a locked loop. The bench's gate rule reported out_en high in RESTART for one cycle (cycle 9011), and STATUS read locked in that cycle.

**Cause.** lock_detect cleared its locked register on the edge after its enable (TRACK) fell. A ratio write moves the sequencer to RESTART and closes the gate on the same edge, but on the next edge the gate took locked, still high, with the write already gone, and opened again for one cycle. A ratio write in lock is the only path with this timing, because a loss clears locked on its own edge and standby holds the gate's close request for the whole of HOLD.

**Fix.** The locked output of lock_detect is its register gated by enable, so it falls in the cycle that TRACK is left. The gate and STATUS need no change. lock_rules in tests/logic/test_modules.py checks that locked falls with enable before the next edge, and the logic bench has a ratio_in_lock_case (lock at N = 20, write 10, gate closed from the write to relock, full calibration, band for the new ratio).

**Run.** Logic bench (benches/logic.py) on the tt record, band_fail_case before the fix, and ratio_in_lock_case with lock_detect.sv of e295ad2 (4 failed checks, the gate open 1 cycle in RESTART) and of c27df39 (0 failed checks, relocked at N = 10 in band 2 after 4703 cycles).
