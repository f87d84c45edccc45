# 61 Oscillator operating point lost at -40 C

**Symptom.** With the larger stage, `op` of ring, ring bias, DAC and bias failed at -40 C for some codes, for example band 7 at full scale at ss and 0.665 V. With drain ties on the idle heads and tails, 3 of 24 band and DAC codes failed at ss, 0.665 V and -40 C and 7 of 24 at ff. Every node, vdd included, read NaN after the first Newton step, and gmin and source stepping failed after it. With the band loads as NMOS capacitors the failures spread to tt and to band 0.

**Cause.** The OSDI transistors have no Newton voltage limiting. The first step starts the stopped ring's internal nodes at 0 V with the control lines unresolved, so a head conducting hundreds of microamps into a node held only by an open switch is moved by volts, and the exponentials overflow at -40 C. The internal nodes of the NMOS capacitors added more such nodes.

**Fix.** The vco benches start from band 0 at DAC zero with the bias nodes set near their levels, which converges at all five conditions, and reach every other code inside the transient. A 10 GOhm shunt on every node (`.options rshunt=1e10`) makes all 24 codes converge at all five conditions, but the ff transient with a 4 ps step then stopped with "timestep too small" in the bias cell after the DAC step, so the benches do not use it. Drain ties on the idle heads and tails moved the failures to other codes and were dropped.

**Run.** Scratch `op` decks of the vco bench circuit at bands 0 to 7 and DAC codes 0, 2048 and 4095 at tt, ss, ff and both crossings, with and without the shunt and the drain ties.
