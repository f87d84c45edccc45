# 52 ngspice did not exit after a control block with d_cosim

**Symptom.** A scratch copy of the behavioural loop deck with a `.control` block (`run`, a few `meas`, `rusage all`) finished its transient and printed its results, then stayed asleep without exiting until it was killed.

**Cause.** Not found. The same deck without a control block, run with `ngspice -b`, exits normally, so the hang is taken to be in the shutdown of the Icarus cosimulation after an interactive run.

**Fix.** Decks that hold the accumulator through d_cosim use `.meas` lines and no control block. Waveforms for inspection are written with `ngspice -b -r FILE`.

**Run.** Scratch run of benches/loop_behavioural.sp at tt in plain ngspice, ratio 20, 20 ns, with an added control block.
