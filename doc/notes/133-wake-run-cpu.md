# 133 Wake runs over their CPU share

**Symptom.** The wake and relock part of the model bench took 249 s of CPU at tt, 197 s at ss and 182 s at ff, against an aim of 60 s for the transistor runs of both ratios. The whole model bench took 445 s at tt, 369 s at ss and 336 s at ff, where it took about 196 s before.

| Part | tt CPU (s) | ss CPU (s) | ff CPU (s) |
|---|---|---|---|
| wake run, ratio 20 (band 6, 7.1 ns at 2.5 ps) | 110.5 | 90.5 | 80.9 |
| wake run, ratio 10 (band 2, 7.8 ns at 5 ps) | 65.5 | 52.6 | 45.2 |
| leakage runs, both ratios | 17.3 | 14.2 | 17.3 |
| relock sweep, 170 cases of 250 cycles (Python) | 57.1 | 39.3 | 38.2 |

**Cause.** A running ring costs about 15 s of CPU a simulated nanosecond at 2.5 ps (about 39 ms a time point with the DAC's 298 devices), and the error must be read 5 ns after wake. Each run also needs about 1 ns of running before standby, so that the held levels are those of a running ring (still about 1.5 % fast then), and 0.6 ns of standby. A step of 80 points a period is kept, because longer steps lose convergence in the running ring (standby bench) and scatter the period measure.

**Fix.** The parts were cut to what the figures need: the pre-standby frequency is taken from the oscillator fit at the same band and code instead of a longer settled run of its own, standby lasts 0.6 ns, the run stops 2.6 periods after the 5 ns point, the ratio 10 run uses a 5 ps step, and the leakage runs are one operating point with two 10 ps ramps in place of separate AC analyses (12 s in place of 43 s). One deck for both ratios would save only one operating point, because the second band needs its own settling before standby. The runs are left out at wire_cap other than the default. The remaining share is open. Further cuts would be to make the ratio 10 wake run a make target, or to sweep the relock wake phase over one period in place of two.

**Run.** Model bench through `signoff sim -j 1 signoff/dev-wake.toml model --corner tt`, `--corner ss` and `--corner ff` at 68a15cc (cpu_wake_s, cpu_relock_s and the run logs), and scratch runs of the wake and leakage decks at tt.
