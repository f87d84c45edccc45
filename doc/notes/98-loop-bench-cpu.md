# 98 Loop bench over its CPU share

**Symptom.** A loop bench run must stay within 16 CPU-minutes (960 s), so that six of them fit the 200 CPU-minutes of a whole .ci/run. On the ring of note 90 the runs took 2240 to 2315 s at tt and ss. The table splits the run at tt, ratio 20.

| Part | CPU (s) |
|---|---|
| model fit | 121 |
| two whole-core preset checks | 381 |
| settling run (13 cycles before closing, 50 closed) | 553 |
| ten-cycle run | 1261 |
| whole run | 2315 |

**Cause.** The whole core costs about 25 s of CPU a simulated nanosecond at tt, and the ten-cycle run simulates about 50 ns of it (the divider's release and first fb edge, the priming cycle of note 97 and ten closed cycles). A scratch copy of the preset deck without the A devices took 3.7 Newton iterations a time point with 83 % of its time in loading the devices (about 1000 BSIM-CMG devices), and 400 points a nanosecond, because 95 % of the steps sit at the 2.5 ps limit. A 5 ps limit ended in "timestep too small" at 3.12 ns, as in note 86. The output buffer's two kit flip-flops hold 835 of the 2240 nodes, but taking the buffer out saved only 16 %. No step size or option tried brings the run within its share, and the ten cycles cannot be shortened without dropping what the ten-cycle rows check.

**Fix.** None yet. The settling run's length comes from the model (note 86), and the second and third preset checks run only when the first misses by 50 ppm or more. Two ways remain open. The ten-cycle rows could be judged at ratio 20 only, which leaves the ratio 10 runs at about 1000 s. The CI budget could instead carry the loop bench at about 39 CPU-minutes a run, 234 CPU-minutes for the six runs, which does not fit the 200 CPU-minutes of the whole.

**Run.** `signoff sim signoff/dev-loopbench.toml loop` at tt, ss and ff, ratios 10 and 20 (build/final), with their cpu_s figures, and scratch copies of its preset deck at tt: a 5 ps step, 1.5 ns with and without the output buffer, and 1.5 ns without the A devices and with `rusage all`.
