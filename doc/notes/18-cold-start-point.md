# 18 Start point lost at -40 C

**Symptom.** In the first whole sign-off run the loop bench stopped at ff (-40 C) on both ratios: the start point of the first search run, the core without its PFD and divider, failed dynamic and true gmin and source stepping, with NaN on nearly every node. The same deck converged at 25 C and at 5 C with the ff models, and not at -15 C even from nodesets taken at 5 C.

**Cause.** The OSDI BSIM-CMG devices have no Newton voltage limiting, and at -40 C the subthreshold currents that hold the high-impedance nodes are decades smaller, so Newton diverges from any start that is not already close. Leaving out any single block did not help.

**Fix.** The start-point deck, and only that deck, carries `.options rshunt=1e10`, a 10 GOhm path to ground on every node. The run itself starts from that point with uic and carries no shunt, so the hold capacitors of the standby state and the filter nodes are not loaded by it. With the shunt the ff start point converged and the stepped search ran (band 5 at DAC 0 and full scale).

**Run.** Scratch start points of the loop search deck at ff and -40 C with rshunt 1e9 and 1e10 and with gmin 1e-10 (which did not converge), then the stepped search through benches/loop.py.
