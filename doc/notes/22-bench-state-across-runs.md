# 22 Search state lost between transient runs

**Symptom.** The bisection in benches/sampler.sp stopped after one step and printed offset_resolution_ps = 20, with `RHS "count + 1" invalid` in the log. The gate sweep in benches/out_buffer_gate.sp failed the same way on its loop index.

**Cause.** A vector made by `let` belongs to the plot that was current when it was made. Each `tran` opens a new plot, so a counter or a search bound made after the first run is not found after the next one, and a bound made before the first run is read back with its old value.

**Fix.** The search bounds and the results carried between runs are kept in shell variables (`set`), the bisection uses `repeat` and the gate sweep uses `foreach`. Every `.meas` result is preset to an impossible value and checked before use.

**Run.** benches/sampler.sp and benches/out_buffer_gate.sp at tt in plain ngspice.
