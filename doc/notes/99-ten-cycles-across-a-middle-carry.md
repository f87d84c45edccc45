# 99 Ten-cycle run across a DAC middle carry

**Symptom.** At ss, ratio 10, the ten-cycle run missed ten_cycle_correction. It started 11.8 ps early, the DAC moved down 3 LSB and vctrl fell as they should, and the skew's magnitude fell to 9.2 ps, but the skew passed zero by 12.4 ps, more than it started from. Every cycle held exactly ten ring periods, and the settling run at the same corner held 23 cycles with a settled skew of -2.1 ps.

**Cause.** The loop settled at code 1729, beside the middle-level carry between 1727 and 1728, where divider b of the middle level (dac7 to dac5) moves and the fine string (dac4 to dac0) runs from 0 to 31. The table gives each cycle of the run, with the mean ring frequency between reference edges.

| Cycle | Skew (ps) | DAC code | Mean vctrl (V) | Ring (GHz) |
|---|---|---|---|---|
| 1 | -11.8 | 1729 | 0.3335 | 2.49929 |
| 2 | -10.8 | 1728 | 0.3335 | 2.49914 |
| 3 | -9.5 | 1727 | 0.3336 | 2.48717 |
| 4 | 10.8 | 1726 | 0.3367 | 2.50194 |
| 5 | 8.1 | 1727 | 0.3369 | 2.50219 |
| 6 | 4.6 | 1728 | 0.3365 | 2.50651 |
| 7 | -5.6 | 1729 | 0.3348 | 2.50080 |
| 8 | -7.0 | 1728 | 0.3342 | 2.50000 |
| 9 | -7.1 | 1727 | 0.3341 | 2.48771 |
| 10 | 12.4 | 1726 | 0.3369 | 2.50223 |

Each step from 1728 down to 1727 slowed the ring by about 0.5 % for one reference cycle, about 70 LSB at the ss K_dac of 186 kHz an LSB, and moved the feedback by 20 ps. The step up from 1727 to 1728 sped it up by about 0.2 %. This is a smaller relative of the coarse-carry glitch of design note 69, seen through the loop. The settling run does not show it, because its fitted oscillator takes the DAC as a straight line.

**Fix.** None in the loop bench, which reports the row as missed. The glitch must be removed in the DAC or kept out of lock by the logic (note 69). At 2.5 GHz a 20 ps step is 5 % of a ring period, so the spur and the jitter budget are also affected wherever lock sits on a middle or coarse carry (ss, ratio 10 gave -42.9 dBc against -82.5 dBc at tt).

**Run.** `signoff sim signoff/dev-loopbench.toml loop --corner ss --at ratio=10` (build/final/ss10), with the skews, codes, vctrl and ring edges read from its ten-cycle run.
