# 16 Whole core without an operating point

**Symptom.** Every deck that holds the whole analog core (standby, loop search, loop) aborted before its transient: dynamic gmin, true gmin and source stepping all failed and every node voltage read NaN.

**Cause.** The dynamic flops of the PFD and of the divider have more than one DC solution. In the PFD, with ref and fb both low, the reset path closes a loop with an odd number of inversions, so Newton diverges. The PFD alone converges from nodesets at its idle state, but in the core the first Newton step misses and gmin stepping drops the nodesets. Runs with one block left out at a time showed that the rest of the core converges without the PFD, and later, with the final divider, without the divider too.

**Fix.** The loop and standby benches take each run's start point from the transient operating point of the same deck with the PFD and divider left out, and start the run with uic from those node voltages, the PFD set to its idle state (both flops reset, up and dn low) and the divider from zero under reset. The first time step is 0.1 ps. The cells are unchanged.

**Run.** Scratch operating points of the loop search deck and the standby deck at tt, one block left out at a time, and the same decks started from the start point.
