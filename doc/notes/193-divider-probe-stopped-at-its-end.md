# 193 Divider probe stopped at its own stop time

**Symptom.** The open-loop probe of the divider group (transistor divider, every other block behavioural, pump and accumulator off) ended with "Timestep too small" twice, at 14.0 ns with a 14.0 ns stop and at 14.5 ns with a 14.5 ns stop. The node named was the behavioural ring output. The raw file held every point up to the stop, 14638 points in the second run. The ring group's probe ran to the same 14.5 ns stop without an error.

**Cause.** Not found. The abort comes on the last step, after the last point has been written, and it moved with the stop time, so it is taken to lie in the final step of the run and not in the circuit.

**Fix.** A probe that aborts within 1 ps of its stop time, with its raw file reaching the stop, is kept, because its two figures (the first fb edge and the ring frequency) need no later point. The report marks such a probe. A closed loop run that aborts is always recorded as failed.

**Run.** `python3 benches/swaps.py --groups divider` under signoff sim at commit 3225dea (tt, ratio 20, probe stop 14.5 ns), and the earlier run at commit 300503c with a 14.0 ns stop.
