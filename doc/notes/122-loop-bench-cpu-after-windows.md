# 122 Loop bench CPU after the edge windows and short later checks

**Symptom.** A whole .ci/run in a clean clone took 222.8 CPU-minutes against 200, and the six loop bench runs took 155 of them (9298 s). The later benches need about 30 CPU-minutes more, so the loop bench must give back what it can while its figures stay in their rows.

**Cause.** A run at ratio 20 spent about 125 s in the model fit, 320 s in two whole-core preset checks, 480 s in the settling run and 1150 s in the ten-cycle run. The settling run held every step at 2.5 ps, although between reference edges only the OTA and the ripple node move, and every later preset check ran past the first fb edge to a stop set for the slowest divider.

**Fix.** The settling run takes 20 ps steps between edge windows, with 3 ps spans at the reference and fb rising edges (design notes "Settling run with a longer step between edge windows" and "Settling run windows at ff"). Every preset check after the first stops 20 ps past the first check's fb edge scaled to the target frequency (design note "Later preset checks stopped at the first check's fb edge"). The fit, the first preset check and the ten-cycle run are unchanged.

**Comparison.** The loop bench ran with `--settling-only` at tt and ss, both ratios, and at ff, ratio 10, and whole at ff, ratio 20 (`--ten-cycles-at 20`). The table compares each figure with the sign-off run at 218ed79 (before / after). Every preset check ran at the same code and gave the same frequency, so the preset rows did not move.

| Figure | tt 10 | tt 20 | ss 10 | ss 20 | ff 10 | ff 20 |
|---|---|---|---|---|---|---|
| preset_final_code | 2320 | 2602 | 1731 | 1590 | 977 | 3310 |
| preset_error_signed_ppm | -21.957 | 16.435 | 33.001 | 47.922 | -32.603 | 28.750 |
| held_cycles | 26 / 34 | 26 / 26 | 33 / 34 | 25 / 25 | 27 / 28 | 27 / 27 |
| settling_cycles | 33 / 41 | 33 / 33 | 39 / 40 | 31 / 31 | 35 / 36 | 34 / 34 |
| settled_skew_ps | -1.75 / -1.39 | -1.98 / -2.41 | -1.82 / -1.65 | -2.79 / -2.77 | -0.51 / -0.87 | -0.89 / -1.56 |
| settling_drift_ps | 0.98 / 0.71 | 0.86 / 0.63 | 0.95 / 0.76 | 0.94 / 0.97 | 0.16 / 0.47 | 0.28 / 0.16 |
| settling_swing_ps | 2.72 / 2.45 | 2.51 / 3.22 | 1.96 / 2.03 | 2.61 / 2.49 | 3.64 / 3.71 | 3.18 / 3.69 |
| model_error_pct | 5.68 / 5.57 | 5.40 / 5.16 | 6.39 / 6.29 | 6.27 / 5.89 | 6.94 / 7.01 | 6.29 / 5.80 |
| fit_drift_ps | 1.64 / 1.52 | -0.01 / 0.01 | -0.21 / -0.21 | -0.89 / -0.87 | 1.89 / 1.92 | -1.11 / -0.87 |
| dac_final_code | 2319 / 2321 | 2600 / 2601 | 1731 / 1730 | 1588 / 1588 | 979 / 979 | 3309 / 3309 |

The settling figures are those of the scratch runs in design note "Settling run with a longer step between edge windows", because the bench built the same decks from the same fit and preset. At tt, ratio 10, the judged point moved from cycle 33 to 41, as explained there.

The ten-cycle run at ff, ratio 20, started from the scaled fb edge and release move of the first preset check. It met both of its rows, and the spur and power rows were met.

| Ten-cycle run, ff, ratio 20 | Before | After |
|---|---|---|
| ten_count_ok, ten_sign_ok | 1, 1 | 1, 1 |
| ten_first_skew_ps | -10.26 | -11.63 |
| ten_last_skew_ps | 4.73 | 4.73 |
| ten_overshoot_ps | 4.73 | 4.73 |
| ten_dac_move_lsb | -1 | -1 |
| ten_vctrl_move_mv | -2.38 | -2.61 |
| spur_dbc | -63.84 | -62.90 |
| power_mw | 1.527 | 1.527 |

The first skew moved with the settled skew, from which the ten-cycle run starts 10 ps further out.

**CPU.** The table gives the CPU of each part in seconds, before / after. The runs after ran six at a time on the shared 8-core machine, so differences under about 20 % are within its load (the unchanged fit took 2 to 9 % more). At tt and ss, ratio 20, the ten-cycle run was not run, and the total after uses the ten-cycle CPU of the sign-off run.

| Corner, ratio | Fit | Preset checks | Settling run | Ten-cycle run | Whole run |
|---|---|---|---|---|---|
| tt, 10 | 137 / 140 | 312 / 290 | 478 / 348 | | 927 / 778 |
| tt, 20 | 124 / 130 | 318 / 304 | 485 / 381 | 1163 / (1163) | 2090 / (1979) |
| ss, 10 | 127 / 134 | 321 / 300 | 490 / 342 | | 939 / 776 |
| ss, 20 | 121 / 126 | 317 / 308 | 480 / 370 | 1124 / (1124) | 2042 / (1928) |
| ff, 10 | 126 / 136 | 454 / 440 | 505 / 355 | | 1085 / 930 |
| ff, 20 | 129 / 141 | 334 / 324 | 539 / 388 | 1214 / 1143 | 2215 / 1996 |

The settling runs gave back 793 s (13.2 CPU-minutes) and the later preset checks 90 s, in which each later check held 1800 to 1986 time points against 2145 to 2305. The six runs come to about 8390 s (140 CPU-minutes) against 9298 s, which does not give back the 52.8 CPU-minutes that the whole .ci/run needs.

**Ten-cycle lead-in.** The ten-cycle runs of the sign-off run at ratio 20 reached their first fb edge at 4.42 to 4.61 ns of 48.7 to 48.9 ns, with 9.0 to 9.4 % of their time points before it, about 105 to 112 s of each run at 23.6 s a simulated nanosecond. Most of it is the divider's count from its release at 0.8 ns (18 to 19 ring periods). Releasing the divider 0.5 ns earlier would save about 12 s a run, and only if the preset checks moved with it, because the ten-cycle run takes its first fb edge from them. Starting the divider near its terminal count would leave about 1 ns for the ring to settle at the new code and save about 80 s a run (4 CPU-minutes for the three runs at ratio 20), but it needs a start point that holds the divider's dynamic flops mid-count, and a release that no longer races a ck edge (the release move of the preset check handles that race at ff today). Neither was tried.

**Run.** `signoff sim signoff/dev-loopbench.toml loop --corner C --at ratio=N --out build/s5_C_N` with `--settling-only` on the loop bench's command, at tt and ss, ratios 10 and 20, and at ff, ratio 10, and the same with the sign-off command (`--ten-cycles-at 20`) at ff, ratio 20, beside the kept build tree of the sign-off run at 218ed79.
