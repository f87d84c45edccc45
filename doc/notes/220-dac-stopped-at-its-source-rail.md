# 220 DAC stopped at its source rail

**Symptom.** With the hold gates of the integral DAC removed, its reference diodes kept running in standby and one switch under the 16 coarse sources opened while en is low, the DAC current 5 ns after en rose was still 1,307 ppm high at code 2048 after a standby of 0.6 ns at tt, and 47 to 52 % low after a wake from the standby operating point.

**Cause.** When the sources stop, the cascodes keep conducting until their source nodes (da0 to da15) have risen to the cascode cut-off, about 0.43 V against 0.20 V in operation. The cascode channel charge leaves the cascode gate, which is the upper reference diode's node with about 4 pF of cascode and divider gates and a 4 uA diode behind it. In a 0.6 ns standby the gate rose by 15 mV and the diode took part of that charge away, so after wake the gate undershot and recovered with a time constant of about 40 ns. After a long standby the same charge, taken back at wake, pulled the cascode gate down by about 0.2 V. The source gate ngate takes the channel charge of the sources and the coupling of the source rail, which rises to 0.26 V in standby, through its 2 MOhm filter.

**Fix.** The cascode gate carries 8 pF (Ccasc), so that its kick stays within a few millivolts, and the source gate filter capacitor is 4 pF in place of 1 pF. Nbias, which sets the standing current of the dump diode, takes its gate from the unfiltered reference diode, so that its own standby cut does not reach ngate. Ncomp, a MOS capacitor on ngate of 352 fins at the sources' length, has its channel formed in standby and emptied in operation by its own inverter, and returns at wake most of the charge that the sources take (design note "DAC current after a long standby"). The next table gives the DAC current error 5 ns after en rises at tt for each step, from scratch copies of the cell on the wake run of the DAC bench.

| Cell at tt | Short standby, 2048 (ppm) | Short standby, 4000 (ppm) | Long standby, 2048 (ppm) | Long standby, 4000 (ppm) |
|---|---|---|---|---|
| rail switch, reference running, holds removed | +1,307 | -36 | -471,700 | -517,800 |
| and 8 pF on the cascode gate | -51 | -163 | -266,200 | -268,700 |
| and 4 pF on the source gate | -14 | -125 | -82,800 | -85,000 |
| and Ncomp (the cell) | +31 | -88 | -4,590 | -6,660 |

The cell gives the following at the three corners, against the current before standby (30.47, 27.40 and 35.20 uA at code 2048, and 59.37, 53.36 and 68.62 uA at code 4000, at tt, ss and ff).

| Wake, code | tt (ppm) | ss (ppm) | ff (ppm) |
|---|---|---|---|
| after 0.6 ns of standby, 2048 | +31 | +19 | +105 |
| after 0.6 ns of standby, 4000 | -88 | -82 | +3 |
| from the standby operating point, 2048 | -4,590 | -6,300 | +10,060 |
| from the standby operating point, 4000 | -6,660 | -9,210 | +8,510 |

After a short standby the error is within 150 ppm of the DAC current at every corner. The DAC carries at most 0.36 of the ring's sum current (57 % of the base current at full scale), so the ring moves by about a third of these figures or less. At tt and code 4000 the error is -212,900 ppm 0.3 ns after wake, -23,600 ppm after 1 ns and -2,520 ppm after 2 ns. The wake from the standby operating point misses by up to 1 % (design note "DAC current after a long standby"). The cell before this change (hold gates and a reference cut in standby) gave +483 and +1,222 ppm after a short standby at tt, and after a long one a DAC that was still off 5 ns after wake (-1,013,000 and -997,400 ppm).

The DAC and its reference draw 2.79 uW in standby at tt, 2.90 uW at ss and 3.31 uW at ff, where the cell before drew 0.11 uW at tt. The standby bench reads 28.0 uW at tt (row standby_power, at most 50) at 3295d61. The rail switch drops 5 mV at tt, and its always-on one-unit replica under the reference diode matches that drop. The dac bench gives a worst carry DNL of 0.114, 0.181 and 0.095 LSB at tt, ss and ff, monotonic, with a full scale of 15.53, 15.41 and 15.57 times the reference. The offset_dac bench gives 0.208 LSB over 32 seeds at tt with no seed that is not monotonic (0.181 LSB before Ncomp, whose three devices shift the mismatch draws of every later device).

**Run.** Cell at 2e62ec2 with the ring bias of 6c1c4de, bench at eeee05c. Wake figures from `python3 benches/dac.py --wake` with SIGNOFF_HEADER and SIGNOFF_NETLIST set to the header and netlist of `signoff sim signoff/gorelock.toml dac --corner C -j 1 --out build/h2/dac5_C` (build/h2/dac4_tt at tt), SIGNOFF_VDD to the corner's supply and SPICE_USERINIT_DIR to that run's spice folder, 36.0 to 38.6 s of CPU a corner. The wake run has the bias, ring bias and DAC on transistors, codes and standby through kit inverters, and vctrl held at vref through 43 kOhm and 40 fF in place of the OTA resistor. The steps of the first table are scratch copies of the cell on the same run at tt with the ring bias of 5c208af, and the cell before is 29b78f1 on that run. Standby draw from `signoff sim signoff/gorelock.toml standby --corner tt -j 1` at 3295d61 (139 s of CPU), DNL from the dac and offset_dac benches through `signoff sim` at 2e62ec2.
