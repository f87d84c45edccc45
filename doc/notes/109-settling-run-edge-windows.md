# 109 Settling run with a longer step between edge windows

**Symptom.** The settling run took 416 to 484 s of CPU in the last sign-off run, the second largest part of a loop bench run after the ten-cycle run. Its ring and divider are the fitted phase-domain model, so between reference edges only the OTA and the ripple node move slowly, yet every step is held at 2.5 ps (SETTLING_STEP), about 1600 time points a reference cycle.

**Cause.** A longer largest step ends in "timestep too small" at the first fast edge of a kit cell or of the fb output stage (design note "Settling run limited to 2.5 ps steps"). The step must be short at the edges only.

**Fix.** The largest step is raised to 20 ps (SETTLING_STEP), and the breakpoints of a dummy PWL source are placed every 6 ps inside a window around each edge. ngspice restarts at a tenth of the breakpoint spacing after each breakpoint, so the steps inside a window stay within the spacing. The windows, each given as the time before and after its edge, are those of variant A below. The fb edges are placed on the grid of the held cycles (from T_FIRST at the reference period), which the loop holds within the 100 ps phase step. At ff, variant A alone ended in "timestep too small" at a reference or fb rising edge, so spans of 3 ps breakpoints were added from 20 ps before to 130 ps after each reference rising edge and from 20 ps before to 60 ps after each fb rising edge of the grid (design note "Settling run windows at ff").

The run fails (MeasureError) when any reference or fb edge, PFD reset edge (xpfd.rst) or pump pulse edge (up, dn) that it records lies outside the windows, or when one of these signals has no edge at all.

The table lists the windows of the two variants compared first.

Both variants ran to the end at tt, ratio 20, and ss, ratio 10. They were compared with the settling decks of the last sign-off run at tt, ratio 20 (code 2602) and ss, ratio 10 (code 1731), each run unchanged and with the step changed only. The table gives the figures as the bench computes them from each run. Skew differences are the largest over the 41 closed cycles of the run, against the present run.

| Figure | tt 20, 2.5 ps (present) | tt 20, A | tt 20, B | tt 20, 2.0 ps | ss 10, 2.5 ps (present) | ss 10, A | ss 10, B | ss 10, 2.0 ps |
|---|---|---|---|---|---|---|---|---|
| largest skew difference (ps) | | 0.46 | 1.17 | 0.78 | | 0.61 | 1.04 | 0.36 |
| held_cycles | 26 | 26 | 26 | 26 | 33 | 34 | 33 | 33 |
| settling_cycles | 33 | 33 | 33 | 33 | 39 | 40 | 39 | 39 |
| settled_skew_ps | -1.98 | -2.17 | -2.64 | -2.41 | -1.82 | -1.81 | -1.85 | -1.83 |
| settling_drift_ps | 0.86 | 0.89 | 0.58 | 0.56 | 0.95 | 0.85 | 0.69 | 0.93 |
| settling_swing_ps | 2.51 | 2.94 | 3.67 | 3.16 | 1.96 | 1.94 | 2.21 | 1.93 |
| dac_final_code | 2600 | 2600 | 2601 | 2601 | 1731 | 1730 | 1731 | 1731 |
| model_error_pct | 5.40 | 5.40 | 5.64 | 5.41 | 6.39 | 6.44 | 6.10 | 6.30 |
| time points | 88155 | 56957 | 43757 | 110044 | 88155 | 51900 | 38875 | 110044 |
| CPU (s) | 446 | 318 | 218 | 454 | 472 | 289 | 202 | 432 |

The CPU of the present run at tt comes from a run beside variant A. The CPU at ss is the sign-off run's, because the present ss deck was not run again beside the variants. Variant A saved 29 % of the CPU at tt and 39 % at ss, and variant B saved 51 % and 57 %. The 2.0 ps runs took about as much CPU as the 2.5 ps run at tt although they held 25 % more points, so the load of the shared machine moved these figures by up to about 20 %.

Neither variant was kept at first. Variant A missed the skews by up to 0.61 ps against the 0.3 ps allowed, moved held_cycles and settling_cycles by one at ss, and saved under 30 % at tt. Variant B missed the skews by up to 1.17 ps, the swing by 1.16 ps, the settled skew by 0.66 ps and model_error_pct by 0.29 points.

The present run does not hold its own figures within those bounds at tt either. With its largest step cut from 2.5 to 2.0 ps, the skews at tt, ratio 20, moved by up to 0.78 ps, the settled skew by 0.43 ps and the swing by 0.64 ps, and the loop ended one code higher. The skews first parted by about 0.3 ps at cycles 13 and 14, and from cycle 16 the 2.0 ps run (and variant B) held the code 3 LSB above its start for two cycles longer, so one accumulator decision had flipped. Against that 2.0 ps run, variant A differed by at most 0.59 ps. At ss, ratio 10, the 2.0 ps run stayed within 0.36 ps of the present run (within 0.1 ps from cycle 11 on) with the same codes, while variant A differed by up to 0.48 ps over the first ten cycles and its code jumped back to the start code at cycle 34 instead of 33.

The settled loop sits in a limit cycle of its slow gears, where a skew change of a few tenths of a picosecond can flip a decision and move every later skew by a DAC step. A bound of 0.3 ps on every cycle therefore lies inside the step error of the present run at tt, and a faster settling run can be judged against it only at a corner where no decision flips. A longer step between the windows is not worth another attempt unless the comparison is made on figures that a flipped decision does not move.

**Comparison on figures a flipped decision does not move.** The settling decks of the last sign-off run at all six corners and ratios were run again with the windows and fine spans above, each from the same start point and with the same fit and preset. The change is judged on held_cycles (within 2), settled_skew_ps (within 1 ps), settling_drift_ps and settling_swing_ps (inside their rows), model_error_pct (within 1 point), fit_drift_ps (within 0.5 ps) and the verdict of every row. The table gives each figure before and after.

| Figure | tt 10 | tt 20 | ss 10 | ss 20 | ff 10 | ff 20 |
|---|---|---|---|---|---|---|
| held_cycles | 26 / 34 | 26 / 26 | 33 / 34 | 25 / 25 | 27 / 28 | 27 / 27 |
| settling_cycles | 33 / 41 | 33 / 33 | 39 / 40 | 31 / 31 | 35 / 36 | 34 / 34 |
| settled_skew_ps | -1.75 / -1.39 | -1.98 / -2.41 | -1.82 / -1.65 | -2.79 / -2.77 | -0.51 / -0.87 | -0.89 / -1.56 |
| settling_drift_ps | 0.98 / 0.71 | 0.86 / 0.63 | 0.95 / 0.76 | 0.94 / 0.97 | 0.16 / 0.47 | 0.28 / 0.16 |
| settling_swing_ps | 2.72 / 2.45 | 2.51 / 3.22 | 1.96 / 2.03 | 2.61 / 2.49 | 3.64 / 3.71 | 3.18 / 3.69 |
| model_error_pct | 5.68 / 5.57 | 5.40 / 5.16 | 6.39 / 6.29 | 6.27 / 5.89 | 6.94 / 7.01 | 6.29 / 5.80 |
| fit_drift_ps | 1.64 / 1.52 | -0.01 / 0.01 | -0.21 / -0.21 | -0.89 / -0.87 | 1.89 / 1.92 | -1.11 / -0.87 |
| dac_final_code | 2319 / 2321 | 2600 / 2601 | 1731 / 1730 | 1588 / 1588 | 979 / 979 | 3309 / 3309 |
| largest skew difference (ps) | 1.25 | 0.86 | 0.77 | 0.79 | 1.00 | 1.17 |
| time points | 88158 / 58045 | 88155 / 63095 | 88155 / 58029 | 86543 / 61879 | 89767 / 59122 | 89776 / 64281 |
| CPU (s) | 478 / 354 | 485 / 377 | 490 / 345 | 480 / 372 | 505 / 361 | 539 / 375 |

Every row gave the same verdict at all six, and every bound was met except held_cycles at tt, ratio 10. There the old run met the drift bound at cycle 33 with 0.98 ps against 1 ps, while the new run, whose accumulator made its gear-shift jump one cycle earlier, had 1.06 ps there and met the rule only at cycle 41, the last cycle of the run. The skews of the two runs agree within 0.5 ps over cycles 1 to 33, and the 8 more held cycles come from the later judged point alone. A settling point this close to the end of the run leaves no margin, so the margin of 10 cycles past the model's settling point (design note "Loop bench CPU: whole-core step and solver") is narrow at tt, ratio 10, as well as at ss, ratio 10.

The change is kept. The CPU figures before come from the sign-off run and those after from six runs side by side on the shared machine, so only differences of more than about 20 % count. The time points fell by 27 to 34 % and the CPU by 22 to 30 %.

**Run.** Scratch copies of the settling decks of the last sign-off run at all six corners and ratios, with the windows and fine spans of benches/loop.py and the extra probes of the guard, the guard and the figures computed by check_windows, settling_figures and model_error. Before that, scratch copies of the settling decks settling03 of the last sign-off run at tt, ratio 20, and ss, ratio 10, run by ngspice with a largest step of 2.5 ps (tt only, beside variant A), 2.0 ps, and 20 ps with the windows of variants A and B. The DAC codes were decoded at every closed cycle of each run. The figures were computed by settling_figures and model_error of benches/loop.py with the fit and preset checks of the same sign-off run.
