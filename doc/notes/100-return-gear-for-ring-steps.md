# 100 Return gear too slow for a ring step at ss

**Symptom.** On the ss record, noise_and_steps_case (N = 20, 1 ps edge noise) declared one loss of lock during the -0.2 % ring step. The loop relocked through a full calibration, so the gate was closed for 2936 cycles of the two holds that followed and the case failed four checks. The same step at tt and ff passed.

**Cause.** At ss the integral DAC moves 314 kHz an LSB at 5 GHz (366 kHz at tt), so the 10 MHz of a 0.2 % step needs 32 LSB. A run of LOSS_RUN equal decisions in the last gear sends the accumulator back to RETURN_GEAR, and loss is declared when the same run lasts another LOSS_RUN - 1 decisions. The return gear was gear 2 (1 LSB a cycle), which covers about 31 LSB in that time, so the ss step was lost by a margin of a few LSB.

**Fix.** RETURN_GEAR is 1, which steps 4 LSB a cycle and takes up the ss step in about 8 cycles. The ladder then shifts back to the last gear by the usual rule, and the equal-decision rule is held off after every shift. LOSS_RUN and LOSS_HOLDOFF are unchanged. The return gear now absorbs a frequency error of up to about 124 LSB (near 0.9 % at 5 GHz) before loss is declared, against about 31 LSB before, and the count-window rule (a window more than one count off) still applies in lock.

The following table gives the cases that show the change, from the logic bench at c27df39.

| Case | Result |
|---|---|
| noise_and_steps_case, tt, ss and ff | No loss, one return to the faster gear at each step |
| loss_relock_case (3 % step, tt, N = 20) | Return 30 cycles after the step, loss declared at 63 cycles, relocked |
| cold_lock_case, tt, ss and ff at N = 10, 15 and 20 | Locked and held, no return |
| dr3_long_run_case (10,000 cycles, tt, N = 10 and 20) | No loss |

The accumulator's own default (for the d_cosim decks, which compile accumulator.sv alone) and the constant in tests/test_accumulator.py follow the package. The model's Accumulator reads RETURN_GEAR from the package.

**Run.** `python3 benches/logic.py` on the recorded tt, ss and ff sets, with RETURN_GEAR 2 (e295ad2, 4 failed checks at ss) and 1 (c27df39, none), and `python3 -m pytest -q tests/test_accumulator.py tests/logic/test_modules.py`.
