# 66 DAC code sweep stalls at internal inverters

**Symptom.** With the middle and fine select trees gated by complements from inverters inside the cell, the 256-point code sweep of the DAC bench fell back to gmin stepping at nearly every point at tt. Driving the code bits through kit inverters in the same sweep made it about three times slower than ideal levels.

**Cause.** The BSIM-CMG model is loaded through OSDI and gives ngspice no voltage limiting. When a sweep step flips an inverter, its output has to cross from one rail to the other in one Newton solution, and the undamped step overshoots. Each flip then costs a failed Newton run followed by gmin stepping.

**Fix.** The middle and fine trees and every output and dump network take the true bits only, with an NMOS for a 1 and a PMOS for a 0. This works because their nodes sit near 0.45 V, where both types conduct. Only the coarse select tree, whose nodes sit near 0.2 V, needs NMOS switches for both polarities and keeps four inverters (dac11b to dac8b), so the sweep needs gmin stepping once at each coarse carry (15 times). The DC sweep takes ideal bit levels and the glitch transient takes kit inverters. An iteration limit of 50 on sweep points (itl2) hands those 15 points to gmin stepping sooner and took the transfer sweep at tt from 59 s to 46 s.

**Run.** The transfer sweep of the DAC bench at tt in plain ngspice, for each gating of the trees, with ideal and with kit-inverter bit drivers, and with itl2 at 200, 1000 and 50. The gmin stepping notes in the log were counted.
