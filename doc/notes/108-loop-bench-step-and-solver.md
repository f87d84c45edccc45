# 108 Loop bench CPU: whole-core step and solver

**Symptom.** A loop bench run took 1993 to 2275 s of CPU in the last sign-off run, against the 1200 s that six runs may take within a 200 CPU-minute .ci/run. The ten-cycle run on the whole transistor core took 1040 to 1241 s of it (design note "Loop bench over its CPU share").

**Cause.** The whole core costs about 25 s of CPU a simulated nanosecond at a 2.5 ps step. An `acct` run over the first 0.5 ns of the ten-cycle deck at tt, ratio 20, gave 4431 equations, 4.1 Newton iterations a time point and 87 % of the transient time in loading the devices, so the solver and the iteration count leave little to gain. The step cannot be lengthened, because trap's own frequency error at these steps is far above what a change may move the preset. The preset check at tt, ratio 20, code 2602, gave the frequencies below (window from 0.6 ns to the first fb edge). The CPU figures come from a shared machine under varying load, so only the larger differences count.

| Whole-core preset check, tt, ratio 20 | Frequency (MHz) | Change (ppm) | CPU (s) |
|---|---|---|---|
| trap, 2.5 ps, default solver (present) | 5000.0822 | | 171 |
| trap, 2.0 ps | 5000.7579 | +135 | 184 |
| trap, 4.0 ps | 4996.9756 | -621 | 112 |
| trap, 5.0 ps | stopped at 1.5125 ns | | |
| gear, 5.0 ps | stopped at 4.5019 ns | | |
| trap, 2.5 ps, vntol 10 uV, abstol 10 pA | 5000.0820 | -0.04 | 161 |
| trap, 2.5 ps, reltol 0.003 | 5000.0616 | -4.1 | 155 |
| trap, 2.5 ps, KLU | 5000.0822 | -0.006 | 138 |

The three finished trap runs follow about -60 ppm per square picosecond of the largest step, so at 2.5 ps the ring already runs near 375 ppm below its value at a vanishing step. The fit, the preset checks and the ten-cycle run share the step, so the error cancels between them, but a 4 ps step moves the ring by 620 ppm against the 10 ppm allowed. At ratio 10 (code 2320) the same deck stopped at 2.2575 ns with a 5 ps step and at 0.278 ns with 8 ps. Each of the four stops fell within 8.4 ps of a falling edge of the divider's clock (xdiv.ck) and named no trouble node, so the step was rejected by its truncation error at that edge and not by a Newton failure. No source, bridge or cosim event lies near them, because the reference is held low in this deck. A fix at those edges would not help, because of the frequency error above.

A short first preset check was also ruled out. Windows ending at 2.0, 2.5 and 3.0 ns gave frequencies 707, 500 and 266 ppm below the full window at tt, ratio 20, because the core is still settling there, so such a check would not bring the next one within PRESET_AIM.

**Fix.** The following changes keep every run and every row.

| Change | Saving |
|---|---|
| KLU in the whole-core runs (preset checks and ten-cycle run) | 7 % of the first 10 ns of the ten-cycle deck, run side by side |
| preset check stopped (N + 2) ring periods and 0.1 ns after the divider's release, not (N + 3) and 0.2 ns | 0.2 ns (ratio 20) and 0.5 ns (ratio 10) of each check |
| settling run closed 10 cycles past the model's settling point, not 20 | 10 of 60 to 63 cycles |

KLU cannot add the matrix element that `.ic` needs on a node with no diagonal entry, such as the accumulator's control nodes (set by sources alone) and the DAC pins of the settling run (set by dac_bridge outputs). The start point now leaves out every node that a source or a dac_bridge sets, which changed no edge of the settling deck under the default solver by more than 0.1 fs over 60 ns. The settling run keeps the default solver, because under KLU its first 60 ns had not finished after 456 s, against 119 s.

The first fb edge of the preset checks came 10.1 to 10.2 ring periods after the divider's release at ratio 10 and 18.1 to 19.1 at ratio 20 in all six sign-off runs, which leaves at least 1.8 ring periods and 0.1 ns before the new stop. The transistor settled 1 to 8 cycles after the model's settling point in the six runs below (8 at ss, ratio 10), so the 10 cycles of margin hold, though narrowly at ss, ratio 10.

**Comparison.** The table compares the figures of the six runs with those of the last sign-off run at the same corner and ratio. Every preset check ran at the same code. The settling runs agree cycle by cycle over the cycles both hold. The settled state and the ten-cycle run moved because the settling rule of design note "Settling rule met by a limit cycle" judges the run 1 to 10 cycles later.

| Corner, ratio | Preset (ppm), before / after | First check (ppm) | Settling skews, largest difference | Settled at (cycles) |
|---|---|---|---|---|
| tt, 10 | -21.871 / -21.957 | 1179.17 / 1179.01 | 0.1 ps over 31 cycles | 31 / 33 |
| tt, 20 | 16.440 / 16.435 | 1314.59 / 1311.38 | 0.0 ps over 31 cycles | 31 / 33 |
| ss, 10 | 32.950 / 33.001 | 1069.88 / 1069.89 | 0.0 ps over 29 cycles | 29 / 39 |
| ss, 20 | 47.841 / 47.922 | 1087.31 / 1087.31 | 0.0 ps over 29 cycles | 29 / 31 |
| ff, 10 | -32.132 / -32.603 | 1395.56 / 1395.48 | 0.1 ps over 34 cycles | 34 / 35 |
| ff, 20 | 28.623 / 28.750 | 896.88 / 896.96 | 0.1 ps over 33 cycles | 33 / 34 |

The skews are printed to 0.1 ps. To compare the ten-cycle run without the change of its start, the ten-cycle deck of the last sign-off run at tt, ratio 20, was run whole under KLU.

| Ten-cycle deck, tt, ratio 20 | Default solver (sign-off run) | KLU |
|---|---|---|
| counts in the ten cycles | 20 to 20 | 20 to 20 |
| ten_first_skew_ps | -11.3462 | -11.3427 |
| ten_last_skew_ps | 2.8416 | 2.8408 |
| ten_dac_move_lsb | -7 | -7 |
| ten_vctrl_move_mv | -2.3484 | -2.3482 |
| spur_dbc | -66.1003 | -66.1009 |
| ngspice analysis time (s) | 1184 | 1065 |

In the six runs the ten-cycle rows were met at every corner and ratio. At ss, ratio 10, the loop now settled at DAC code 1731 instead of 1729, and the ten-cycle run went down to 1726 and back to 1728, across the middle carry between 1727 and 1728 of design note "Ten-cycle run across a DAC middle carry". It met ten_cycle_correction with an overshoot of 11.4 ps against a first skew of 12.1 ps, a margin of 0.7 ps, and gave a spur of -60.0 dBc against -42.9 dBc. The row's result there depends on where the loop settles, and the carry glitch is unchanged.

**CPU.** The table gives the CPU of each part in seconds, before and after, from the same runs. The fit did not change, yet took up to 45 % more CPU in the runs after (86 s against 125 s at ss, ratio 10), so the machine's load accounts for differences of that order.

| Corner, ratio | Fit | Preset checks | Settling run | Ten-cycle run | Whole run |
|---|---|---|---|---|---|
| tt, 10 | 115 / 130 | 304 / 322 | 472 / 416 | 1102 / 1033 | 1993 / 1900 |
| tt, 20 | 126 / 123 | 286 / 311 | 568 / 472 | 1210 / 1175 | 2189 / 2080 |
| ss, 10 | 86 / 125 | 335 / 320 | 491 / 472 | 1115 / 1036 | 2028 / 1953 |
| ss, 20 | 104 / 129 | 338 / 310 | 529 / 484 | 1142 / 1113 | 2113 / 2036 |
| ff, 10 | 116 / 133 | 529 / 471 | 555 / 456 | 1040 / 1012 | 2239 / 2072 |
| ff, 20 | 115 / 135 | 349 / 326 | 570 / 463 | 1241 / 1275 | 2275 / 2198 |

The six runs took 204 CPU-minutes against 214 before, and every run stays above 1200 s. The ten-cycle run simulates the divider's release, its first fb edge with the priming edge of design note "Pump's first pulse after its enable" and eleven reference edges, about 48.7 ns at ratio 20, which alone costs about 1000 s at 25 s a nanosecond. With the fit, two preset checks and the settling run, a run cannot come within 1200 s while the rows keep ten cycles of the whole core at every corner and ratio and the step that the fit uses.

**Run.** Scratch copies of the decks of the last sign-off run at tt, ratio 20 (preset02, ten04, the first 60 ns of settling03) and at tt, ratio 10 (preset02), changed as in the tables, and `signoff sim signoff/dev-loopbench.toml loop` at tt, ss and ff, ratios 10 and 20 (build/final2).
