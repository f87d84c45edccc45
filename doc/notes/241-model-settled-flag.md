# 241 Model settled flag set for records that never settled

**Symptom.** The model's settled flag (rows gear_settled_n10 and gear_settled_n20) read 1 for a record of NaN skews and for a plus and minus 25 ps alternation (design review finding R4-12).

**Cause.** settling_cycles compared each 10-cycle mean with the mean of the last four windows. Every comparison with NaN is false, so a NaN record had no late window and settled at cycle 0, and the window means of an alternation are all zero. The flag of settling_study also started true and was cleared only by an exception.

**Fix.** settling_cycles uses the loop bench's rule: two successive 10-cycle windows whose mean skews differ by less than 1 ps and whose skews each span less than 4 ps. It returns the first cycle count from which the rule holds to the end of the record, and raises if the last two windows fail it, if any skew is not finite, or if the record is shorter than two windows. settling_study sets the flag only when every preset's run settled. The tests cover a step with a known answer (cycle 50), alternations of 3 ps (settled at 20) and 5 ps and 50 ps (never), ramps of 0.06 and 0.12 ps a cycle, a record that leaves in its last window, NaN and infinite skews, the worst over presets in both orders, and a flag cleared by one bad run at either end of the sweep.

The study was run on the recorded sets with both rules. Each run started in gear 3 and every flag stayed 1, as the following table gives (model).

| Set, ratio | Settling cycles, old rule | Settling cycles, new rule | Settled mean skew (ps) |
|---|---|---|---|
| tt, 10 | 17 | 38 | 1.39 |
| tt, 20 | 17 | 37 | 1.34 |
| ss, 10 | 17 | 30 | 2.26 |
| ss, 20 | 17 | 30 | 2.25 |
| ff, 10 | 17 | 40 | 0.77 |
| ff, 20 | 18 | 40 | 0.79 |

The settling cycles are longer because the new rule needs both windows past the step and each window inside 4 ps. The row text of gear_settled_n10 and gear_settled_n20 still describes the old 2 ps rule.

**Run.** `python3 -m pytest -q tests/test_model.py` at 66c4a31, and settling_study with the settling rule of c8d2fe2 and of 66c4a31 on tests/cases/model_tt.json, model_ss.json and model_ff.json in a scratch script.
