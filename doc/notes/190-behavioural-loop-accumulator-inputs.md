# 190 Behavioural loop deck without the accumulator's faster input

**Symptom.** A 60 ns run of benches/loop_behavioural.sp at tt, ratio 20, printed "mismatched XSPICE/co-simulator input counts: 21/22" for the accumulator instance, and ran on without an error.

**Cause.** The accumulator RTL has gained the faster input of the lock detector since the deck was written. The deck's bridges still carried the older 21 inputs, so faster was left to the co-simulator's default.

**Fix.** The deck ties faster low through its own source and bridge, as the transistor loop bench does. The warning is gone, and every later run of the behavioural deck has the full input list.

**Run.** Scratch run of benches/loop_behavioural.sp in plain ngspice at commit 313dd83, tt, ratio 20, 60 ns, step after 4 cycles, schematic of nothing (all behavioural).
