# 107 Settling rule met by a limit cycle

**Symptom.** In the preset-offset runs at tt, ratio 20 (preset 10 LSB high and low, start gear 0), the settling rule held at cycles 33 and 38 while the accumulator's limit cycle still swung. In the run with the preset high, the two windows before cycle 33 had means of 3.9 and 3.4 ps, but their skews spanned 51 and 18 ps. The settled skews of 3.6 and 2.8 ps and the held cycles of 11 and 14 were therefore judged inside the limit cycle of the 16 and 4 LSB gears.

**Cause.** The rule compared only the mean skews of the last two 10-cycle windows (DRIFT_LIMIT, 1 ps). A swing about a steady centre gives two equal means wherever each window holds about a whole period of it, so the rule can hold long before the accumulator reaches its slow gears. The per-cycle model with the fitted tt parameters shows the same. Started in gear 0 with the preset 10 LSB low, it met the old rule at cycle 35, where the windows spanned 52 and 15 ps.

**Fix.** The run is settled where the two windows' means differ by less than 1 ps and the skews of each window also span less than 4 ps, peak to peak (SWING_LIMIT in benches/loop.py). The settling length taken from the model uses the same rule, which the model of the run above meets at cycle 69. The bound lies between the settled loop and the fast gears, as listed below.

| Record | Span of a 10-cycle window (ps) |
|---|---|
| last 20 cycles of the six sign-off settling runs (final_swing_ps) | 0.8 to 1.9 |
| model, tt, ratio 20, start in gear 3, from cycle 20 on | 0.2 to 1.1 |
| model, tt, ratio 20, start in gear 1 (4 LSB), 5 LSB off, cycles 20 to 40 | 4.4 to 6.6 |
| model, tt, ratio 20, start in gear 0 (16 LSB), 10 LSB off, cycles 10 to 40 | 14 to 57 |

The larger span of the two windows at the judged point is printed as settling_swing_ps. A run that never meets the rule is judged over its whole record and prints its last drift and span, so its settling_drift_ps can lie under 1 ps while it still swings. The row settling_swing (at most 4 ps) catches that case. The six loop bench runs, which start in the 1/4 LSB gear, now settle 1 to 10 cycles later than before (10 at ss, ratio 10, where the slow tail after the undershoot kept the older window's span over 4 ps).

The preset-offset runs with the new rule settled at cycles 74 and 76 of their 80, and both ended at DAC code 2601. From cycle 31 of the high run on, the low run repeats its skews two cycles later within 0.15 ps, so the settled skews agree within 0.01 ps against the 2 ps of design review check DR-5.

| Preset-offset run, tt, ratio 20 | 10 LSB high | 10 LSB low |
|---|---|---|
| settling_cycles | 74 | 76 |
| settling_drift_ps | 0.70 | 0.71 |
| settling_swing_ps | 3.77 | 3.77 |
| settled_skew_ps | 0.185 | 0.186 |
| held_cycles | 52 | 52 |
| dac_final_code | 2601 | 2601 |
| final_skew_ps (last 20 cycles of the run) | -0.263 | -0.052 |
| CPU (s) | 1212 | 1217 |

Both runs meet the rule only a few cycles before the end of their 80 cycles, so a preset that lands further off would need a longer run than `--settling-cycles 80` allows for them.

**Run.** `make preset-offsets` (doc/results/preset_offsets.log), the per-cycle model with the parameters of the last sign-off run at tt, ratio 20, and `signoff sim signoff/dev-loopbench.toml loop` at tt, ss and ff, ratios 10 and 20 (build/final2).
