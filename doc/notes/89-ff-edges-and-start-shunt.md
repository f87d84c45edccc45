# 89 Loop runs at ff: reference edges and the start-point shunt

**Symptom.** Every ff run of the loop bench stopped with "timestep too small" at a reference edge. In the first loop's preset deck (ff, ratio 20) the stop came at 9.01175 ns, 1.75 ps after the corner of the reference source's PWL edge at 9.010 ns and 1 ps after ref crossed vdd/2. On the merged circuits the settling run stopped at an fb edge (68.97 ns), and the ten-cycle run at 16.418 ns, where ref and fb rose within 1.4 ps of each other. Separately, the start point at ff needs the 10 GOhm shunt of design note "Start point lost at -40 C", and the ring frequency of the whole core moved by 6300 ppm between shunts of 1 GOhm and 10 GOhm.

**Cause.** The stops are trap losing convergence at a fast, crowded edge once the step has reached its 2.5 ps limit: the bridge event on ref beside the PWL corner in the first case, a DAC code change 38 ps before an fb edge in the second, and the sampler resolving nearly coincident ref and fb edges in the third. The shunt draws its current (about 35 pA at 0.35 V) through the filter resistors of the DAC gate (2 MOhm) and of the ring bias base (1 MOhm), and each filter capacitor holds that drop for microseconds after the shunt is gone. In weak inversion at -40 C, 15 and 30 uV at 10 GOhm are several hundred ppm of ring frequency. No start point without the shunt exists at ff: gmin and source stepping fail, and nodesets from the shunted point leave the ring's park node singular. At tt the bias nodes of start points with and without the shunt agree within 0.2 mV, and the nodes that differ (fb, up, dn and the pump's switch nodes) are floating nodes that the idle state or the first pump pulse sets.

**Fix.** The accumulator is clocked by ref through two kit inverters, as the logic's clock tree would be, so that its bridge event lies clear of the PWL corner. In the whole-core runs a dummy source puts a breakpoint every 5 ps from 10 ps before to 40 ps after each reference edge, which holds the steps there under 1 ps at the cost of about 1 % more time points. The settling run uses gear, which gave the skews of trap at 1.5 ps within 0.5 ps. The whole-core runs keep trap at 2.5 ps, because the oscillator fit uses it: gear moved the ring 1500 ppm at ff and trap with xmu 0.4 moved it 4200 ppm. After the start point is found, every node that a resistor feeds and that otherwise reaches only gates and capacitors starts at the level of the resistor's driven end. With that, shunts of 1 and 10 GOhm give ring frequencies 425 ppm apart, so at 10 GOhm the shunt is worth about 45 ppm.

**Run.** At ff, ratio 20: the first loop's preset deck with trap, gear and the bridge on a buffered ref (to 10 ns), the merged settling deck with trap at 2.5 and 1.5 ps and gear at 2.5 ps (to 80 ns), the ten-cycle deck with trap, gear, trap with xmu 0.4 and trap with breakpoints (to 22 ns), and the preset deck from start points with shunts of 1 and 10 GOhm, before and after the filter-node correction. At tt, start points of the preset deck with and without the shunt.
