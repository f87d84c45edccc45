# 95 Logic bench cases on the recorded parameter sets

**Symptom.** With the tt, ss and ff records of the merged ring and GAIN_TARGET 667, the logic bench ran 26 cases with 14 failed checks in four cases. Before the change it gave 20 failed checks in six cases, with the earlier records and GAIN_TARGET 587.

| Case | Failed checks | What was seen |
|---|---|---|
| band_fail_case/side=below | 5 | No band_fail at a ring 60 % fast, ratio 10 |
| trim_limit_case | 2 | K_dac and Kv x2 at tt N = 20 give trim 0 without trim_limit |
| noise_and_steps_case/corner=ss | 4 | One loss of lock in the -0.2 % ring step |
| dr6_gain_case | 3 | x2.0 not flagged at either ratio, x0.7 at N = 20 clamped at 15 |

**Cause.**
1. The lowest band starts at 1.467 GHz at tt in the new record, so a ring 60 % fast still reaches 2.5 GHz at DAC 0. The case needs an offset above +71 %.
2. A gain g times the nominal one moves the exact trim from t to (8 + t) / g - 8, which is clamped and flagged only below -0.5. A gain of x2 is therefore flagged only if the nominal trim lies below 7, and from trim 8 it needs x2.13. GAIN_TARGET 667 sets trim 8 at ratio 10 (exact 7.5 to 7.9) and 10 at ratio 20 (exact 9.6), because the gain counts differ (42 and 38 counts in the tt record), and no single GAIN_TARGET sets trim 8 at both ratios.
3. The same edges decide dr6_gain_case. The factors 0.7 and 2.0 lie at the ends of the trim range about trim 8, so whether they clamp depends on rounding and on which ratio is nearer trim 8.
4. At ss the DAC step is 314 kHz at 5 GHz, against 366 kHz at tt, so a 0.2 % ring step needs 32 LSB. In the return gear (1 LSB a cycle) that takes about as long as LOSS_RUN (32 cycles), and the loss rule declared a loss.

**Fix.** None in the model. The cases and the loss rule belong to the logic and its bench, and each needs a change there: a larger offset for band_fail, gain factors clear of the range ends (for example 0.6 and 2.4), and a faster return gear or a longer LOSS_RUN for the ss step. The cases stay in as listed misses.

**Run.** `signoff sim signoff/dev-model.toml logic` (bench logic, no corners) before and after the new records and GAIN_TARGET.
