# 69 DAC glitch at the coarse carries (open)

**Symptom.** The DAC bench measures 3.1 fC of glitch charge at the largest carry (2047 to 2048 and back) at tt and 2.5 to 3.7 fC at the other four conditions. Repeated every reference period this is 52 to 58 mV of vctrl ripple, against a budget of 0.2 mV. The current is still 90 to 176 nA from its DC value in the last 0.9 ns of the reference period and settles in about 8 ns. An LSB step gives 0.005 to 0.009 fC (0.09 to 0.13 mV) and meets the budget.

**Cause.** At a coarse carry one source moves between the output and the middle dividers. While divided, its current bypasses its cascode through the coarse select tree, so the cascode drain falls from about 0.42 V to the source level near 0.2 V, and it has to be recharged from obus when the source joins the output. The select tree opens and closes the path from the dividers' common source (sb) during the switch, and at the up carry sb rose by 47 mV and cgate by 30 mV through the gate capacitance of the dividers. The cascodes and dividers run in weak inversion at 1 uA and 125 nA and need several ns to recover. Note that the budget is 0.011 fC at tt, less than one LSB held for one reference period (0.015 fC), while a coarse carry moves 1 uA between two paths.

**Fix.** None found. Three changes were tried at tt, each against the same cell without it. Cascodes and dividers at half the fins gave -2.40 and +1.16 fC against -2.31 and +1.44 fC. Dummy switches on obus, driven by the coarse complements to cancel the gate feedthrough, gave -2.37 and +1.52 fC. Complement inverters of four fins gave -3.07 and +2.07 fC against -3.07 and +1.90 fC. Meeting the budget would need the reference-rate content of the DAC current filtered before the summing node, for example a current mirror with a filtered gate and two poles well below 250 MHz, which delays the integral path and must be accepted by the loop model first. Logic that keeps the code from dithering across a coarse carry would avoid the glitch in lock.

**Run.** The DAC bench at tt, ss, ff, ss at 0.665 V and -40 C, and ff at 0.665 V and 125 C. The node voltages and the three changes come from the glitch deck of the bench at tt in plain ngspice, with codes 2048, 2049, 2048, 2047, 2048, 2047 held 4 ns each, and 2048, 2047, 2048 held 12 ns each for the inverters.
