# 240 Extreme recorded only after the dwell

**Symptom.** The relock sweep missed its row at every corner, with 19 to 25 of its 170 wake cases unsettled after 250 cycles (design note "Relock lost at the first gear shift after wake"). The gear shift after the wake's first sign change set the accumulator to the midpoint between the held code and the far extreme, which gave back half of the held offset.

**Cause.** Every sign change stored the total as an extreme, including the one a few cycles after wake, which lies at the held code while the offset is still to be taken up.

**Fix.** A sign change stores an extreme only once the gear has dwelt DWELL cycles, in accumulator.sv and in the model's Accumulator alike. A shift still needs the dwell, a sign change and an extreme stored earlier in the same gear, so the first shift after wake takes the midpoint of two extremes of the limit cycle. A sign change within the dwell is now ignored after a load or a shift, so with alternating decisions from a load the first shift comes at cycle 18 rather than 17. The accumulator tests (early_sign_change_after_wake in the cocotb bench and test_accumulator_early_sign_change_not_an_extreme in the model tests) take both directions of the offset. A sign change 3 cycles after a load at code 1000 in the 1 LSB gear must not be used, and the next one, 40 cycles later, must store an extreme rather than shift to 983 or 1017. The cocotb bench fails 3 of its 9 tests on the RTL before the fix.

The sweep of gorelock/relock.py was run on the recorded sets without wake runs. The tt set used the wake figures of the model bench run at tt whose figures the datasheet's wake table gives (restart -0.009 and 0.018 ns, largest error 121 and 663 ppm at ratios 10 and 20). The ss and ff sets used the restart and the 5 ns error of the datasheet's wake table in place of the largest error, which no kept run records, so their rows are estimates. The results are listed in the following table (model).

| Set, rule | Relock (us) | Ratio 10 (us) | Ratio 20 (us) | Cases not settled | Worst case |
|---|---|---|---|---|---|
| tt, before | over 1.028 | over 1.028 | over 1.028 | 20 | ratio 10, -0.5 %, -360 deg |
| tt, after | 0.356 | 0.324 | 0.356 | 0 | ratio 20, +0.5 %, 270 deg |
| ss, after (wake error estimated) | 0.404 | 0.360 | 0.404 | 0 | ratio 20, +0.5 %, 315 deg |
| ff, after (wake error estimated) | 0.360 | 0.308 | 0.360 | 0 | ratio 20, -0.5 %, -360 deg |

The relock row (0.5 us) is met on these sets, and the stretch row (0.25 us) is not, because the 1 LSB gear takes up a 0.5 % offset at one LSB a cycle (68 cycles at ratio 20 on the tt set). The figures of the sign-off run come from the model bench, which runs the wake on transistors first, and that bench was not run.

The logic bench gave 0 failures in 31 cases with this rule alone, in 120.0 s of CPU (101.7 s before, on the same machine under other load).

The loop bench's settling run at tt, ratio 20, co-simulates this RTL. It ran at 66c4a31, which also holds the ring bias and the integral DAC scaled by 4, so its figures differ from those of design note "Loop bench CPU after the edge windows and short later checks" for a second reason. They are listed in the following table (schematic with fitted oscillator).

| Figure, tt, ratio 20 | 218ed79 | 66c4a31 |
|---|---|---|
| preset_final_code | 2602 | 1840 |
| held_cycles | 26 | 58 |
| settling_cycles | 33 | 76 of 80 |
| settled_skew_ps | -2.41 | -4.29 |
| settling_drift_ps | 0.63 | 0.59 |
| settling_swing_ps | 3.22 | 3.74 |
| model_error_pct | 5.16 | 9.10 |
| fit_drift_ps | 0.01 | 0.40 |

The run reported K_dac 905.7 kHz an LSB (365.8 kHz in the recorded tt set) and trim 0 at its limit (trim_limit 1). The model of that run, fitted to its own printed model skews within 0.03 ps rms, gives the same skews to the bit with the accumulator rule before and after, over 80 and over 200 cycles, because the settling run's first sign change comes after the dwell. The changes in the table therefore come from the scaled DAC, not from this rule. In that model the skew keeps to the loop bench's settling rule only from cycle 192 of a 200-cycle record, and the 80-cycle run met the rule first at cycle 76, so it meets its rows with little margin.

**Run.** relock_sweep and relock_figures of gorelock/relock.py on tests/cases/model_tt.json, model_ss.json and model_ff.json in a scratch script, with the rule before and after (29 to 33 s of CPU a set), at 66c4a31, `SIGNOFF_DIR=build/h4/logic_acc python3 benches/logic.py` at 66c4a31, and `signoff sim signoff/dev-loop.toml loop --corner tt --at ratio=20 -j 1 --out build/h4/loop_tt` in a clean export of 66c4a31 whose loop bench command carries `--settling-only` (fit 99 s, preset checks 187 s, settling run 411 s, 697 s of CPU in all).
