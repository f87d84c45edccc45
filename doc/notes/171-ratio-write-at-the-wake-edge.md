# 171 Ratio write at the wake edge

**Symptom.** A ratio write taken on the edge at which the standby controller ends its wake sequence woke the loop with the codes of the old ratio. In the logic bench (tt, lock at N = 10, standby, wake, N = 20 written 6 cycles after the wake write), the sequencer went from HOLD through WAKE to TRACK with band 2, where the band rule gives 6, and ran no calibration. Writes 5 and 7 cycles after the wake write recalibrated.

**Cause.** `wake` was set from `codes_valid` on that edge, and the write clears `codes_valid` on the same edge, so the old value woke the loop. The sequencer ignores a ratio write while `hold` is high, and on the next edge it saw `wake` with no write.

**Fix.** On the last edge of the wake sequence, standby_control sets `wake` only with valid codes and no ratio write, and sets `recalibrate` otherwise, so a write on that edge sends the wake through calibration.

**Test.** wake_write_case locks at N = 20, and then for writes 3 to 9 cycles after the wake write alternates standby and wake with a write of N = 10 or 20. Every write must lead to a calibration and lock at the new ratio with the band rule's band, and no cycle in TRACK with the DAC at 0 or 4095 and no loss. On 0442143 each of the seven writes locked after 4693 to 4793 cycles. On cf54b04 the write after 6 cycles missed two checks (no calibration, band 2 against 6).

**Run.** `python3 benches/logic.py` at 0442143, and `python3 benches/logic.py --cases "late_decision|wake_write"` on a copy of cf54b04 with the new bench files.
