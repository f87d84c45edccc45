# 35 PFD skew under the larger pump switches

**Symptom.** After the pump steering switches grew to 12 fins (notes 31 and 34), the PFD bench at ss gave upnet_0_ps = -2.79 and upnet_p2_ps = -0.22, so a 2 ps lead of ref still produced a net down pulse.

**Cause.** The up edge came out later than the dn edge. The two-fin output stages were slowed by the 12-fin switch gates, which magnified every difference between the two sides, and the NOR that forms the reset had yr on the outer PMOS and yf on the inner one. Swapping the NOR inputs alone moved the tt offset by about 0.4 ps.

**Fix.** The output stages went to four fins and the inverters that drive them to three, and the NOR's series PMOS were split into two half-size stacks in opposite order. At ss the offset became -1.74 ps and +2 ps gives +0.81 ps. At tt the figures are -1.06 ps and +1.47 ps. The rest of the offset comes from the different gate loads of the PMOS and NMOS pump switches and was left in.

**Run.** PFD bench by hand with ngspice at tt and ss for each step.
