# 81 Ratio write lost after reset

**Symptom.** The first cold-lock case written for ratio 20 locked at 2.5 GHz in band 2, and its trim check failed against the model's trim for ratio 20.

**Cause.** rst_n is released through a two-stage synchroniser on the reference clock, so the logic stays in reset for two more reference edges. The bench wrote the ratio register on the first edge after release, while the register block was still held in reset, and the write was dropped. Calibration then ran at the reset ratio of 10.

**Fix.** The register bus must wait at least two reference edges after rst_n rises before a write. The bench waits three edges, and every case checks the ratio pins after its ratio write.

**Run.** Logic bench, cold_lock_case at tt, ratio 20, datasheet stand-in parameters.
