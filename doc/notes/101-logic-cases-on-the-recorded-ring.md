# 101 Logic bench cases on the recorded ring

**Symptom.** With the tt, ss and ff records of the merged ring and GAIN_TARGET 667, three cases of the logic bench failed on their stimulus rather than on the logic (note 95): band_fail_case/side=below (5 failed checks), trim_limit_case (2) and dr6_gain_case (3).

**Cause.**
1. band_fail_case/side=below ran the ring 60 % fast at N = 10. The lowest band of the tt record starts at 1.467 GHz, so the ring still reached 2.5 GHz at DAC 0 and the loop locked.
2. trim_limit_case scaled K_dac and Kv by 2 at N = 20. The exact trim moves from t to (8 + t) / g - 8 for a gain g times the nominal one, and the law clamps and flags it only outside -0.5 < t <= 15.5 (halves rounded down). At N = 20 the exact trim is 9.51 at x1.0 and 0.42 at x2.0 (the DAC curve is not linear, so D does not quite double), and the law sets trim 0 there without a flag.
3. dr6_gain_case expected a flag at x2.0. On the tt record x0.7 and x2.0 both lie inside the law's range at N = 10 and 20, so no flag is due there. Its gain check compared fc with the x1.0 run and failed at x0.7, N = 20, where trim 15 is the right answer.

**Fix.** Each case keeps its intent with stimulus taken from the record.
1. band_fail_case takes its ring offset from the band table of the plant, so that the target lies 5 % beyond the table's end (below the slowest band's bottom, or above the fastest band's top). On the tt record this is +78.8 % at N = 10 and -26.6 % at N = 20.
2. trim_limit_case runs at K_dac and Kv x2.5 and x0.5 (exact trims -1.26 and 23.76 at N = 20) and expects trim 0 and 15, each with trim_limit.
3. dr6_gain_case checks, for every gain and ratio, the trim by the law at the logic's own code pair, trim_limit exactly where a count either way leaves the exact trim outside the range, and, where the trim is not clamped, the loop gain (8 + trim) x D within one trim step (D) of GAIN_TARGET. The model's bandwidth at the set trim is given with each check.

The following table gives dr6_gain_case on the tt record. D is the plant's count difference over GAIN_WINDOW at the logic's two codes, and the bandwidth comes from the model's loop_figures.

| N | Gain | D (counts) | Exact trim | Trim | trim_limit | (8 + trim) x D | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|
| 10 | x0.7 | 28.89 | 15.09 | 15 | 0 | 665 | 10.82 |
| 10 | x1.0 | 42.23 | 7.79 | 8 | 0 | 676 | 10.92 |
| 10 | x2.0 | 87.42 | -0.37 | 0 | 0 | 699 | 11.43 |
| 20 | x0.7 | 29.91 | 14.30 | 15 | 0 | 688 | 9.79 |
| 20 | x1.0 | 38.09 | 9.51 | 10 | 0 | 686 | 11.01 |
| 20 | x2.0 | 79.25 | 0.42 | 0 | 0 | 634 | 10.48 |

**Run.** `python3 benches/logic.py` on the recorded sets before (e295ad2, 14 failed checks) and after the change (c27df39, none).
