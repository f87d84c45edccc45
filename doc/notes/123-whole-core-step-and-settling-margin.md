# 123 Whole-core step of 3 ps, and the settling margin

**Symptom.** After the edge windows and the short later checks (design note "Loop bench CPU after the edge windows and short later checks") the six loop bench runs still take about 140 CPU-minutes, about 58 of them in the three ten-cycle runs at ratio 20. At the same time the settling rule was met on the last cycle of the run at tt, ratio 10 (cycle 41 of 41), and at ss, ratio 10, on cycle 40 of 41.

**Cause.** Every whole-core run is held at a 2.5 ps largest step (80 points a period at 5 GHz), and the oscillator fit shares that step so that the fit, the preset checks and the ten-cycle run see the same trap frequency error. The settling run stops SETTLING_MARGIN cycles after the model's settling point. In a limit cycle of the slow gears one flipped decision can move the point at which two 10-cycle windows agree within 1 ps by several cycles, and at ratio 10 the transistor loop has settled up to 10 cycles after the model.

**Fix.** The largest whole-core step was not changed. A 3.0 ps step for the fit and every whole-core run was tried on copies of the decks of the sign-off run at 218ed79. It took 17 % fewer time points and about 12 % fewer Newton iterations (4501 against 5115 over the first 3 ns of the ten-cycle deck at tt, ratio 20), and every preset check ran through. The ten-cycle deck at tt, ratio 20, then ended in "timestep too small" at 31.08 ns (cause unrecorded), inside the closed loop, and a 3.3 ps step had already failed the preset check at ff, ratio 20, at 3.06 ns on the reference driver. The step therefore stays at 2.5 ps.

| Whole-core preset check (first check, code of the sign-off run) | 2.5 ps (MHz) | 3.0 ps (MHz) | Change (ppm) |
|---|---|---|---|
| tt, 10 | 2502.9475 | 2502.9756 | +11 |
| tt, 20 | 5006.5569 | 5005.7077 | -170 |
| ss, 10 | 2502.6747 | 2502.5913 | -33 |
| ss, 20 | 5005.4366 | 5004.2136 | -244 |
| ff, 10 | 2503.4887 | 2503.7186 | +92 |
| ff, 20 | 5004.4848 | 5004.2502 | -47 |

SETTLING_MARGIN goes from 10 to 16 cycles, so that a run at ratio 10 keeps 6 cycles beyond the latest settling point seen so far. This costs about 6.5 s of CPU a cycle with the edge windows, about 4 CPU-minutes over the six runs.

**Run.** Scratch copies of preset01.sp of the sign-off run at tt, ss and ff, ratios 10 and 20, and of ten04.sp at tt, ratio 20, with only the largest step changed, run by ngspice with `.options acct` on the first 3 ns and whole otherwise. The frequencies come from preset_figures of benches/loop.py with the fit's time constant of each run.
