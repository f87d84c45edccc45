# 260 Loop bench CPU with runs stopped once judged and the ten-cycle run resumed

**Symptom.** The sign-off run of 9e2a146 took 191.0 of the 200 CPU-minutes of .ci/run, and the six loop bench runs took 97.9 of them (5871 s: fit 468 s, preset checks 1285 s, settling runs 1555 s, ten-cycle runs 2562 s). The whole run must come down toward 170 CPU-minutes while wake runs are added elsewhere, so the loop bench was to give back at least 25.

**Cause.** Three runs simulate past what their figures need. The settling run lasts the model's settling point plus SETTLING_MARGIN (16) cycles, while its figures are judged at the first cycle at which the settling criterion holds, so 7 to 15 closed cycles are thrown away. The first preset check runs to a stop set for the slowest divider, 0.7 to 0.9 ns past its first fb edge. The ten-cycle run starts the core from its kick with its own start point and spends 4.4 to 4.6 ns on the divider's count before its priming edge (design note "Loop bench CPU after the edge windows and short later checks").

**Fix.** ngspice writes the raw file of a batch run point by point. The bench reads it every 2 s of wall time and stops the run once its figures need nothing later, then drops the points past that time, so the figures do not depend on the poll.

- The settling run stops half a reference period after the closed reference edge at which the settling criterion first holds. The model's length stays as its cap.
- The first preset check stops PRESET_TAIL (20 ps) after its first fb edge, as the later checks already did.
- Each preset check saves every node, and the ten-cycle run resumes the state of the preset TEN_LEAD (1 ns) before its first fb edge, with the divider released and counting. It takes the settled code from its start and vctrl at the settled level. It needs no start point, and the release race of the divider (the release move of the preset check) no longer arises, so that code was removed. The raw file of a check keeps only its probes.

At the same time cp_en, stby, out_en and the band, trim and ratio codes of the whole-core runs were put on kit inverters (INVx2 on band2, as in the oscillator fit), as div_rst and the DAC code already were. In the settling run, trim, cp_en, stby and div_rst are driven, while band, ratio and out_en reach no device there and keep their sources. A first version that drove every pin of the settling run doubled its nodes (522 to 1127) and took about 75 % more CPU a point (2d04749, build/after_tt20).

**Comparison.** The stops were checked on the raw files of the sign-off run of 9e2a146. Cut at the same time, each settling run gave the same judged figures (held_cycles, settling_drift_ps, settling_swing_ps, settling_cycles, settled_skew_ps, fit_drift_ps, the DAC codes and every skew), and only settling_run_cycles, final_skew_ps and final_swing_ps, which are taken over the whole record, changed. The table gives the share of time points that each run keeps.

| Run | Settling run stops at cycle | Settling run points kept | First check points kept | Ten-cycle run points kept |
|---|---|---|---|---|
| tt, 10 | 33 of 47 | 0.766 | 0.857 | |
| tt, 20 | 33 of 47 | 0.762 | 0.838 | 0.930 |
| ss, 10 | 39 of 47 | 0.866 | 0.860 | |
| ss, 20 | 31 of 46 | 0.741 | 0.840 | 0.930 |
| ff, 10 | 36 of 48 | 0.802 | 0.856 | |
| ff, 20 | 34 of 48 | 0.766 | 0.874 | 0.927 |

The loop bench ran whole at tt and ff, ratio 20, before (c8d2fe2) and after (940e7df). The kit inverters made the core 52 ppm faster at tt and 169 ppm faster at ff at the fitted code, so the preset moved by one and three codes. The table gives each figure before / after.

| Figure | tt, 20 | ff, 20 |
|---|---|---|
| preset_final_code | 2602 / 2601 | 3310 / 3307 |
| preset_error_signed_ppm | 16.44 / -4.35 | 28.76 / -43.71 |
| first_check_error_ppm | 1314.95 / 1366.56 | 897.29 / 1066.15 |
| held_cycles | 26 / 26 | 27 / 27 |
| settling_cycles | 33 / 33 | 34 / 35 |
| settled_skew_ps | -2.40 / -2.14 | -1.48 / -0.84 |
| settling_drift_ps | 0.61 / 0.57 | 0.21 / 0.50 |
| settling_swing_ps | 3.27 / 3.35 | 3.68 / 3.36 |
| model_error_pct | 5.28 / 5.55 | 6.22 / 5.97 |
| fit_drift_ps | 0.01 / 0.75 | -0.87 / 2.12 (missed) |
| dac_final_code | 2601 / 2600 | 3309 / 3309 |
| ten_count_ok, ten_sign_ok | 1, 1 / 1, 1 | 1, 1 / 1, 1 |
| ten_first_skew_ps | -11.99 / -11.66 | -11.77 / -9.33 |
| ten_last_skew_ps | 2.13 / 2.40 | 4.71 / 3.45 |
| ten_overshoot_ps | 2.13 / 2.40 | 4.83 / 3.45 |
| ten_dac_move_lsb | -5 / -5 | -1 / -3 |
| ten_vctrl_move_mv | -2.36 / -2.58 | -2.83 / -2.52 |
| spur_dbc | -64.17 / -66.30 | -62.68 / -61.21 |
| power_mw | 1.176 / 1.176 | 1.527 / 1.527 |

Every row was met except fit_drift at ff, ratio 20, which follows the preset error of the slower preset code (design note "Held-cycle drift from the preset error at ff").

**CPU.** The runs shared the machine with other work at a load of 2 to 9 on 8 cores, which moved the unchanged fit by up to 39 %, so the CPU of one run against another says little here. The table gives the CPU of each part in seconds before / after, with the time points of the runs.

| Part | tt, 20, CPU (s) | tt, 20, points | ff, 20, CPU (s) | ff, 20, points |
|---|---|---|---|---|
| fit | 60.6 / 84.4 | | 92.5 / 86.7 | |
| preset checks | 192.9 / 258.8 | 3947 / 3597 | 220.9 / 255.7 | 4023 / 3753 |
| settling run | 215.9 / 288.1 | 70247 / 53564 | 239.5 / 302.4 | 71429 / 55983 |
| ten-cycle run | 896.0 / 905.8 | 20065 / 18693 | 1083.7 / 1108.8 | 20117 / 18665 |
| whole run | 1365.5 / 1537.2 | | 1636.6 / 1753.5 | |

The CPU a point was measured with copies of the decks of both tt runs cut short and run one after the other. The whole core (the first preset check to 2.5 ns) took 65.7 s for 1027 points before and 69.7 s for 1025 points after, 6.2 % more a point for the inverters and the nodes saved. The settling run to 60 ns took 65.4 s for 15516 points before and 77.7 s for 15525 after, 18.9 % more a point for the 7 inverters and their 259 nodes.

From the CPU of each part in the sign-off run of 9e2a146, the shares of points kept and these costs a point, the six runs come to about 5680 s against 5871 s, 3.2 CPU-minutes less. The stops and the resumed ten-cycle run alone would give back about 10.7 CPU-minutes, and the kit inverters take back 7.5 of them. The 25 CPU-minutes sought were not found.

**What is left.** The ten closed cycles take about 2160 s of the six runs and the fit about 470 s, and neither was changed. The priming cycle of the ten-cycle run costs about 70 s a run, and it could go only if a preset check delivered the pump's first pulse. With held-cycle windows of about 150 ps on the fb edges, in place of 480 ps, the settling run would hold about 500 fewer points in each of its 11 held cycles, about 10 % of it. Later preset checks resumed from the oscillating state of the first, with the new code, would need about 2 ns in place of 4.4 ns, but they would measure the frequency in another way than the first check. Driving trim and div_rst of the settling run from sources would take back most of its 18.9 %.

**Run.** `signoff sim signoff/gorelock.toml loop --corner tt --at ratio=20 -j 1` and the same at ff, from the worktree of c8d2fe2 (build/before_tt20, build/before_ff20) and from the loop-cpu branch at 940e7df (build/after2_tt20, build/after_ff20), with the first version at 2d04749 (build/after_tt20). The kept shares were computed with settled_cut and first_fb_cut of benches/loop.py on the raw files of the sign-off run of 9e2a146. The CPU a point comes from copies of preset01.sp and settling03.sp of build/before_tt20 and build/after2_tt20 with their stops cut to 2.5 and 60 ns, run by ngspice under `time`.
