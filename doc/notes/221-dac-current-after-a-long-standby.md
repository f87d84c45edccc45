# 221 DAC current after a long standby (open)

**Symptom.** Woken from the standby operating point, which every node reaches after a long enough standby, the DAC stopped at its source rail gave a current 8.3 to 8.5 % low 5 ns after en rose at tt, 5.0 to 5.3 % low at ss and 11.7 to 11.9 % low at ff (codes 2048 and 4000). With the compensation now in the cell the error is -0.46 to -0.67 % at tt, -0.63 to -0.92 % at ss and +0.85 to +1.01 % at ff (design note "DAC stopped at its source rail"), against about 150 ppm that the ring's 100 ppm allows.

**Cause.** In the standby operating point the coarse source rail sits at 0.26 V, the source drains at 0.43 V and the output cascode drains at 0.64 V. At wake the rail falls and the channels of the sources fill, which takes about 19 fC from the source gate ngate (3.7 mV on about 5 pF). The next table gives the nodes at tt and code 2048 without the compensation, 5 ns after wake, against their values before a short standby.

| Node | Running (V) | 5 ns after a wake from the standby operating point (V) |
|---|---|---|
| source gate ngate | 0.2855 | 0.2817 |
| cascode gate (ibias) | 0.4589 | 0.4547 |
| reference diode nraw | 0.2856 | 0.2831 |
| dump node | 0.4442 | 0.4480 |

ngate can take the charge back only through its 2 MOhm filter, with a time constant of about 10 us, and even without the filter the whole 4 uA reference would need about 5 ns to deliver it. The channel charge of the sources moves wherever their current is stopped, at the rail, the drains or the output. With 1 pF of filter capacitor the error was 27 % at tt, and with 4 pF it was 8.5 %. Sources of the same gate area at 300 nm and 200 nm gave 8.2 and 10.2 % at tt, so the rail coupling carries much of the charge.

**Fix.** Ncomp returns the charge at the same edge. It is a MOS capacitor on ngate at the sources' length whose source and drain are driven together from enb by an inverter of its own, so its channel is formed in standby and emptied in operation, with no DC current. The error after a long standby fell linearly with its size and crossed zero at about 376 fins at tt, 415 at ss and 325 at ff, because the channel charge of a saturated source and that of a channel at zero drain voltage do not keep one ratio over temperature and inversion level, while the rail coupling does not change with either. 352 fins gives the least error over the three corners. An earlier trial, a bank of the sources' gate area at 2.4 um (192 fins, one unit of current, conducting only in standby), gave 3.2 and 3.5 % at tt after a long standby, but its long channel fills and empties about 16 times more slowly than the sources', so a 0.6 ns standby left -12,500 ppm, and it was not kept. Keeping the sources running in standby would cost about 45 uW at full scale against the standby limit of 50 uW. The remaining percent must be covered by the logic, which can raise the DAC's en some microseconds before it releases the ring after a long standby, or by the relock figure, which must treat a long standby apart from the short one.

**Run.** The wake run of the DAC bench at tt, ss and ff as in design note "DAC stopped at its source rail" (cell at 451a621 with the ring bias of 5c208af without Ncomp, and at 2e62ec2 with the ring bias of 6c1c4de with it, bench at eeee05c), a copy of its tt deck at code 2048 with the internal nodes saved, and scratch copies of the cell on the same run with Ncomp of 192 and 384 fins (tt, ss, ff), sources at 300 and 200 nm, and the slow bank (tt).
