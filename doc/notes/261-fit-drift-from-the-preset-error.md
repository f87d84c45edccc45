# 261 Held-cycle drift from the preset error at ff

**Symptom.** With the controls on kit inverters (design note "Loop bench CPU with runs stopped once judged and the ten-cycle run resumed"), the loop bench at ff, ratio 20, gave fit_drift_ps of 2.12 ps against the 2 ps of the row fit_drift. The same corner gave -0.87 ps before the change.

**Cause.** The fitted oscillator of the settling run is anchored on the preset check, so in the held cycles the feedback runs at the preset's own frequency, and fb moves against the reference grid by 10 T_REF times the preset error, 0.04 ps a ppm. The rest of the drift (the OTA and the disabled pump on vctrl) came to +0.28 to +1.11 ps over the six runs of the last sign-off run and to +0.37 ps at ff, ratio 20, here. The kit inverters on the band, ratio and standby pins made the whole core faster by 52 ppm at tt and by 169 ppm at ff, ratio 20 (first_check_error_ppm of 1314.95 against 1366.56 and of 897.29 against 1066.15), so the search took other codes. At ff it stopped at code 3307, 43.7 ppm slow, inside PRESET_AIM (50 ppm). The table gives the preset and the drift of each run.

| Run, ratio 20 | Preset code | preset_error_signed_ppm | fit_drift_ps |
|---|---|---|---|
| tt, ideal controls | 2602 | 16.44 | 0.01 |
| tt, kit inverters | 2601 | -4.35 | 0.75 |
| ff, ideal controls | 3310 | 28.76 | -0.87 |
| ff, kit inverters | 3307 | -43.71 | 2.12 |

A preset 50 ppm slow would put the drift near 2.4 ps, so PRESET_AIM alone does not hold the row.

**Fix.** None in the bench. A search that went on to the nearest code whenever a check lay more than half an LSB (from the slope of the last two checks) off the target was tried at ff, ratio 20. Its third check, at code 3308, ran 48.3 ppm fast, so the DAC step from 3307 to 3308 is 92 ppm there, and 3307 was already the nearest code. The rule cost a whole-core check and changed nothing, so it was taken out again. Any preset at this corner and ratio is therefore at least 43.7 ppm off, and the held cycles cannot stay within 2 ps when it is slow. The row needs either a DAC step under about 60 ppm at the preset codes, or a bound that allows for half a DAC step of preset error. Until then fit_drift at ff, ratio 20, is a miss on the controls of kit inverters.

**Run.** `signoff sim signoff/gorelock.toml loop --corner ff --at ratio=20 -j 1` on the loop-cpu branch at 940e7df (build/after_ff20) and with the nearest-code search at 399ab16 (build/after3_ff20, stopped after its preset checks), beside the same command at c8d2fe2 (build/before_ff20), and at tt (build/before_tt20 at c8d2fe2, build/after2_tt20 at 940e7df). The third check's frequency was computed by preset_figures from its raw file.
