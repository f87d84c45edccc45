# 212 Power-up wait set by the bias filters

**Symptom.** The sequencer starts the band search BIAS_SETTLE = 64 reference cycles (256 ns) after reset. The base filter of the ring bias and the source filter of the integral DAC have time constants of microseconds, so from empty filters the band search would count a ring that runs far too slow. The power-up bench (bias, ring bias, OTA resistor and DAC at code 2048 on transistors, the ring's four stages held as the load of pbias and nbias, every supply ramped from 0 in 100 ns) gives the times below, counted from the end of the ramp, for the ring's current to stay within 100 ppm of its operating point.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring current within 100 ppm (us) | 80.4 | 99.7 | 61.2 |
| base filter node nbfilt within 100 ppm (us) | 20.8 | 28.2 | 14.7 |
| DAC source gate ngate within 100 ppm (us) | 78.2 | 101.4 | 58.0 |
| wait with a quarter added (reference cycles of 4 ns) | 25,137 | 31,155 | 19,139 |

**Cause.** A first-order filter needs about nine time constants to come within 100 ppm of the current. The base filter (250 kOhm and 8 pF) alone settles in 21 to 28 us, and the DAC's source filter (2 MOhm and 4 pF since the DAC was scaled) sets the wait. The logic holds stby low from reset, so a bypass of Rbase switched by stby cannot charge the filter in the bias phase without a new port or a change of the sequence. A bypass that conducts in every standby would also leave the kTC noise of the 8 pF filter (23 uV rms at 25 C) on nbfilt at each wake, which the ring feels for microseconds.

**Fix.** None in the cell. The sequencer must wait at least 31,155 reference cycles (125 us, the ss figure with a quarter added) after reset before the band search. That is beyond the 7-bit timer that holds BIAS_SETTLE now. A fast charge of both filters in the bias phase, for example with stby held high there and a bypass across each filter resistor that a separate signal controls, would shorten the wait to the time constants of the diodes, but it needs a port that the cells do not have.

**Run.** `signoff sim -j 1 build/h1/powerup.toml powerup --corner tt`, `--corner ss` and `--corner ff` with the bench of b05e52e and the cells of a018baf, from a working configuration that holds the bench alone (doc/results/powerup.md).
