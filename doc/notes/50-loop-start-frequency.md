# 50 Behavioural loop started off frequency

**Symptom.** The first 40 ns run of benches/loop_behavioural.sp at ratio 20 gave ring edges 247 ps apart (4.05 GHz) at first and faster later, with fb edges irregular and a printed phase error of 1642 ps.

**Cause.** The ring ran from time zero, while the accumulator holds code 0 after reset and takes the preset only at a ref edge with load asserted. Until then the ring sat at the bottom of band 4, and the proportional path could not pull the phase back before the run ended.

**Fix.** The ring is now held in standby until the preset has been loaded at the second ref edge. On wake its first edge comes a quarter cycle later and fb follows ratio cycles after that, so the ref edges are placed at that time.

**Run.** Scratch run of benches/loop_behavioural.sp at tt in plain ngspice, ratio 20, band 4, 40 ns.
