# 19 Settling runs with the preset 10 LSB off

**Symptom.** Three settling runs of the loop bench at tt, ratio 20, differing only in the preset (the searched code 1859, and 10 LSB above and below), all held lock (28, 23 and 30 of the last cycles within 20 ps with exactly 20 periods), but their mean skew over the last 20 reference cycles was +14.3, +12.3 and +8.8 ps (preset 0, +10 and -10 LSB). The three differ by 5.5 ps against the 2 ps of the design review's check, and two of them miss the 10 ps of the static phase error row.

**Cause.** Not settled yet. In all three the DAC code ends within 1854 to 1852 after travels of 12 to 22 LSB, so the preset does not decide where the loop ends. The feedback stays late by about 10 ps in every run, which points at an offset between the PFD and pump balance point and the sampler's zero rather than at the preset. The pump's charge balance was measured at -0.7 ps at tt on its own bench, and the sampler's offset under 0.2 ps, so the cause lies in the loop (the pump's ripple on vctrl or the OTA's limited current) and needs a run that records the pump current and vctrl over the last cycles.

**Fix.** None yet. The settling run was lengthened from 36 to 56 reference cycles, which took the held cycles from 18 to 28 at the searched preset. The case stays on the pending list (preset-offset-runs).

**Run.** benches/loop.py settling run alone through a scratch driver at tt, ratio 20, 56 cycles, fit from the first whole sign-off run's tt search (preset 1859 at 5.000366 GHz, 0.830 MHz a LSB, Kv 1.339 GHz/V, vctrl held at 0.35198 V), presets 1859, 1869 and 1849. An earlier set of 36-cycle runs, whose fit counted the OTA's offset twice, held 18, 4 and 12 cycles.
