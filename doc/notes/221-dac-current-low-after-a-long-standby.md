# 221 DAC current low after a long standby (open)

**Symptom.** Woken from the standby operating point, which every node reaches after a long enough standby, the DAC current 5 ns after en rises is 8.3 to 8.5 % low at tt, 5.0 to 5.3 % low at ss and 11.7 to 11.9 % low at ff (codes 2048 and 4000, design note "DAC stopped at its source rail"). With the DAC at about a fifth to a third of the ring's sum current and the ring following that current as about its 0.75 power, this estimates the ring 1 to 3 % slow, where the held cell woke it 20 % slow (design note "Ring 20 % slow after a long standby").

**Cause.** In the standby operating point the coarse source rail sits at 0.26 V, the source drains at 0.43 V and the output cascode drains at 0.64 V. At wake the rail falls and the channels of the sources fill, which takes about 19 fC from the source gate ngate (3.7 mV on about 5 pF). The next table gives the nodes at tt and code 2048, 5 ns after wake, against their values before a short standby.

| Node | Running (V) | 5 ns after a wake from the standby operating point (V) |
|---|---|---|
| source gate ngate | 0.2855 | 0.2817 |
| cascode gate (ibias) | 0.4589 | 0.4547 |
| reference diode nraw | 0.2856 | 0.2831 |
| dump node | 0.4442 | 0.4480 |

ngate can take the charge back only through its 2 MOhm filter, with a time constant of about 10 us, and even without the filter the whole 4 uA reference would need about 5 ns to deliver it. The channel charge of the sources moves wherever their current is stopped (rail, drains or output), so the error after a long standby is set by the capacitance on ngate. With 1 pF of filter capacitor it was 27 % at tt and with 4 pF it is 8.5 %.

**Fix.** None in the cell. A dummy source bank on ngate was tried (l = 2.4 um and 192 fins, the gate area of the 16 sources, one unit of current, conducting only in standby), whose channel charge in standby matches that of the sources in operation. It reduced the error after a long standby to 3.2 and 3.5 % at tt, but its channel is four times as long and fills and empties about 16 times more slowly, so a 0.6 ns standby left -12,500 ppm, and it was not kept. Keeping the sources running in standby would cost about 45 uW at full scale against the standby limit of 50 uW. The remaining remedy is in the logic, which can raise the DAC's en several filter time constants before it releases the ring after a long standby, or recalibrate. The relock figure must treat a long standby apart from the short one.

**Run.** The wake run of the DAC bench at tt, ss and ff as in design note "DAC stopped at its source rail" (cell at 451a621, bench at eeee05c), a copy of its tt deck at code 2048 with the internal nodes saved, and a scratch copy of the cell with the dummy bank on the same run at tt.
