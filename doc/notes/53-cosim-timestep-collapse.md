# 53 Time step stall at the last gear shift

**Symptom.** Three 400 ns runs of benches/loop_behavioural.sp stopped advancing, one at ratio 20 at 244.185 ns and two at ratio 10 at 240.235 ns. ngspice kept running at full load with time steps of about 5e-23 s, one rounding unit of the time, and gave no error. Every stall came about 13 ps after a ref edge at which the accumulator went from gear 3 to gear 4, which is the end of the 10 ps bridge ramp of its outputs. Three other runs passed the same shift and finished.

**Cause.** Not established. The first stall was taken to come from the Icarus side of d_cosim, which counts time in whole picoseconds of the module's timescale and can stamp an output up to 1 ps before the SPICE time of its input. Raising the cosim delay from 1 ps to 1.5 ps did not stop the second stall. In every stall the three gear bits changed at once on one dac_bridge whose outputs were open nodes.

**Fix.** None found yet. The cosim delay stays at 1.5 ps, so every output comes after its cause. A run at ratio 10 with one bridge and a 1 fF load on each gear and rail output stalled at the same 240.235 ns, so that change was taken out again. The ratio 20 run with a 1.5 ps delay and the ratio 10 run with a 1 ps delay finished, so no single setting has yet finished both ratios. Every long run with d_cosim must be watched for the stall, since it gives no error and no time-out.

**Run.** Runs of benches/loop_behavioural.sp at tt, 400 ns: ratio 20 with a 1 ps cosim delay (stalled) and with 1.5 ps under signoff sim (finished), ratio 10 with 1 ps (finished) and with 1.5 ps, twice (stalled), all in plain ngspice except where named.
