# 109 Settling run with a longer step between edge windows

**Symptom.** The settling run took 416 to 484 s of CPU in the last sign-off run, the second largest part of a loop bench run after the ten-cycle run. Its ring and divider are the fitted phase-domain model, so between reference edges only the OTA and the ripple node move slowly, yet every step is held at 2.5 ps (SETTLING_STEP), about 1600 time points a reference cycle.

**Cause.** A longer largest step ends in "timestep too small" at the first fast edge of a kit cell or of the fb output stage (design note "Settling run limited to 2.5 ps steps"). The step must be short at the edges only.

**Fix.** None kept. The largest step was raised to 20 ps, and the breakpoints of a dummy PWL source were placed every 6 ps inside a window around each edge. ngspice restarts at a tenth of the breakpoint spacing after each breakpoint, so the steps inside a window were 0.6 to 2.4 ps. The windows, each given as the time before and after its edge, are listed below. The fb edges were placed on the grid of the held cycles (from T_FIRST at the reference period), which the loop holds within the 100 ps phase step.

| Window | Variant A (ps) | Variant B (ps) |
|---|---|---|
| reference rising edge (fb up to the phase step late, PFD reset, pump pulse, cosim and DAC bridge events) | -180 to +300 | -50 to +250 |
| fb rising edge on the held grid | -180 to +300 | -150 to +230 |
| fb falling edge, five ring periods later | -180 to +300 | -150 to +150 |
| reference falling edge | -30 to +120 | -30 to +120 |
| accumulator controls and pump enable | -30 to +150 | -30 to +150 |
| start of the run | 0 to 500 | 0 to 500 |

Both variants ran to the end at both corners. They were compared with the settling decks of the last sign-off run at tt, ratio 20 (code 2602) and ss, ratio 10 (code 1731), each run unchanged and with the step changed only. The table gives the figures as the bench computes them from each run. Skew differences are the largest over the 41 closed cycles of the run, against the present run.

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

Neither variant was kept. Variant A missed the skews by up to 0.61 ps against the 0.3 ps allowed, moved held_cycles and settling_cycles by one at ss, and saved under 30 % at tt. Variant B missed the skews by up to 1.17 ps, the swing by 1.16 ps, the settled skew by 0.66 ps and model_error_pct by 0.29 points.

The present run does not hold its own figures within those bounds at tt either. With its largest step cut from 2.5 to 2.0 ps, the skews at tt, ratio 20, moved by up to 0.78 ps, the settled skew by 0.43 ps and the swing by 0.64 ps, and the loop ended one code higher. The skews first parted by about 0.3 ps at cycles 13 and 14, and from cycle 16 the 2.0 ps run (and variant B) held the code 3 LSB above its start for two cycles longer, so one accumulator decision had flipped. Against that 2.0 ps run, variant A differed by at most 0.59 ps. At ss, ratio 10, the 2.0 ps run stayed within 0.36 ps of the present run (within 0.1 ps from cycle 11 on) with the same codes, while variant A differed by up to 0.48 ps over the first ten cycles and its code jumped back to the start code at cycle 34 instead of 33.

The settled loop sits in a limit cycle of its slow gears, where a skew change of a few tenths of a picosecond can flip a decision and move every later skew by a DAC step. A bound of 0.3 ps on every cycle therefore lies inside the step error of the present run at tt, and a faster settling run can be judged against it only at a corner where no decision flips. A longer step between the windows is not worth another attempt unless the comparison is made on figures that a flipped decision does not move.

**Run.** Scratch copies of the settling decks settling03 of the last sign-off run at tt, ratio 20, and ss, ratio 10, run by ngspice with a largest step of 2.5 ps (tt only, beside variant A), 2.0 ps, and 20 ps with the windows of variants A and B. The DAC codes were decoded at every closed cycle of each run. The figures were computed by settling_figures and model_error of benches/loop.py with the fit and preset checks of the same sign-off run.
