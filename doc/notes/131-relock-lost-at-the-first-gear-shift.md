# 131 Relock lost at the first gear shift after wake

**Symptom.** The relock sweep of the model bench gave relock_us = 1.028 at tt, ss and ff, the length of a run, because 19 (tt), 25 (ss) and 21 (ff) of its 170 cases had not settled within 5 ps after 250 cycles. The same sweep on the recorded tt set (tests/cases/model_tt.json) with the wake errors of that run left 20 cases unsettled. In it the misses were with held codes 0.5 % off and a first feedback edge on the side that the offset then drives the phase away from, for example ratio 20, +0.5 %, at every phase from 0 to +360 deg, and cases with 0.1 % off took up to 0.76 us.

**Cause.** With the first edge late, the first decision is late and the next ones are early once the fast ring overtakes. That sign change sets the accumulator's extreme to the held code while the offset is still to be absorbed. In the 1 LSB gear the accumulator then moves 68 LSB in 68 cycles (0.5 % at ratio 20) until the decision changes sign again. The shift to the 1/4 LSB gear sets the total to the midpoint of the two extremes and so gives back 34 LSB, which take 136 cycles in that gear, and the next shift repeats the loss. The rule is right for a limit cycle, whose extremes lie either side of the lock code, but here the first extreme lies at the held code.

**Fix.** None was made in the logic. A scratch copy of the model's accumulator that records an extreme only after the gear has dwelt DWELL cycles, so that a shift needs two sign changes of the limit cycle, was run on the same sweep with the recorded tt set (tests/cases/model_tt.json) and the wake errors of the tt bench run. Every case settled, and the next table compares the worst cases.

| Accumulator rule, tt | Worst relock (us) | Ratio 10 (us) | Ratio 20 (us) | Cases not settled |
|---|---|---|---|---|
| present (extreme at every sign change) | over 1.03 | over 1.03 | over 1.03 | 20 |
| extreme only after DWELL cycles in the gear | 0.356 | 0.324 | 0.356 | 0 |

With that change the relock row would be met at tt and the stretch row of 0.25 us would not, because a 0.5 % offset needs about 70 LSB at 1 LSB a cycle. The same change is needed in accumulator.sv, the model's Accumulator and the accumulator tests together.

**Run.** Model bench through `signoff sim -j 1 signoff/dev-wake.toml model --corner tt`, `--corner ss` and `--corner ff` at 68a15cc, and the relock sweep of gorelock/relock.py on tests/cases/model_tt.json with the present and the changed rule, in scratch scripts.
