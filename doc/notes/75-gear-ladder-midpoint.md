# 75 Gear ladder residue and the start gear

**Symptom.** With the first-cut integral path (0.57 MHz an LSB at 5 GHz, held skew 2.9 ps an LSB at tt, trim 8) the settling runs started in the 1 LSB gear still swung after 56 cycles, and the accumulator shifted gear at the first sign change after its dwell, which is an extreme of the limit cycle. That extreme was carried into the slower gear as a residue, which the 1/16 LSB gear clears at one LSB in 16 cycles.

**Cause.** A shift on a sign change keeps the accumulator at the value it reached on the far side of the limit cycle. With two cycles of loop latency that value lies several LSB from the centre in the 16 and 4 LSB gears.

**Fix.** At a shift the accumulator is set to the midpoint of its values at the last two sign changes of the gear, and a shift needs two sign changes in the gear as well as the dwell (gorelock.model.Accumulator, which mirrors rtl/accumulator.sv). The start gear follows the preset's accuracy a in LSB, as listed below, and the DAC step is 0.3 to 0.4 MHz an LSB at 5 GHz, so that one LSB holds about 1 ps.

| Preset accuracy a | Start gear | Step |
|---|---|---|
| a <= 2 LSB (the open-loop search's 100 ppm) | 3 | 1/4 LSB |
| 2 < a <= 8 LSB | 1 | 4 LSB |
| a > 8 LSB | 0 | 16 LSB |

**Run.** Per-cycle model at the loop design point (tests/cases/model_design_point.json: Icp 16 uA, R 43 kOhm, C 40 fF, Kv/N 100 MHz/V), 100 ps phase step, presets spread over plus and minus a, 400 cycles, settled when every later 10-cycle mean stays under 2 ps. The worst settling over 7 presets, and over 3 seeds with 1 ps rms edge noise, is listed below for ratio 20 (ratio 10 gives the same cycles at this point). Every run ended with a mean skew under 0.4 ps.

| K_dac (MHz/LSB) | a (LSB) | Start gear | Cycles, no noise | Cycles, 1 ps noise |
|---|---|---|---|---|
| 0.30 | 1.5 | 3 | 25 | 28 |
| 0.30 | 4 | 1 | 39 | 58 |
| 0.30 | 10 | 0 | 47 | 62 |
| 0.40 | 1.5 | 3 | 29 | 47 |
| 0.40 | 4 | 1 | 39 | 47 |
| 0.40 | 10 | 0 | 56 | 74 |

Starting every preset in gear 0 settles in 47 to 56 cycles, and starting a 10 LSB preset in the last gear takes 148 cycles, which is why the start gear follows the accuracy. The model bench prints the settling cycles of each corner's own fit (settling_cycles_n10, settling_cycles_n20).
