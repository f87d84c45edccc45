# 214 Power-up bench lost its time step at the supply ramp and at standby

**Symptom.** The first power-up runs stopped with "Timestep too small" in the kit inverters: at about 0.15 V of supply during the ramp (tt, xstby and xsin), at the standby edge after 40 to 160 us of long steps (tt under trap, ss under gear) and in the ramp at ff (the code driver of dac11). A run with uic also started from the operating point at the full supply, because ngspice takes a source's dc value there.

**Cause.** The ngspice step grew to the 20 to 50 ns largest step while the bias settled, and the next fast event in a kit inverter's parasitic network then failed to converge. With a 100 ps largest step the ramp passed, but 160 us at that step costs too much.

**Fix.** The supply ramp is a PWL of 100 pieces of 1 ns, each standby edge is led in by points 10, 2, 0.4, 0.1 and 0.02 ns ahead, the method is gear at reltol 1e-4, and the transient starts from its own operating point with every source at 0. stby, stop, awake and the codes come from sources with 20 ps edges instead of kit inverters, which the results state. Points every 20 ps for 5 ns after wake hold the time step there. Each corner now takes 68 to 75 s of CPU.

**Run.** `signoff sim -j 1 build/h1/powerup.toml powerup` at tt, ss and ff through the bench's versions of 813fd63 and b05e52e, and truncated copies of the failing decks with each change.
