# 105 DAC carry fix that the loop bench cannot afford

**Symptom.** The carry glitch of design note 69 (3.1 fC at the largest carry at tt) and the middle-carry step of design note 99 remain in the integral DAC. A trial cell that removes them was not taken into cells/integral_dac.sp.

**Cause.** Four mechanisms add at a carry: the divided coarse source bypassed its cascode, whose drain fell by about 0.2 V and was recharged from obus; select-tree nodes floated during a switch; the dump node sat about 15 mV above obus; and the gate charge of the fine select tree, whose switches all move one way at a full fine carry, put about 1 fC into the string. The trial cell removed all four. Each coarse source fed eight cascode fingers of 125 nA that always conduct, static CMOS row and column decoders drove one-fin NMOS switches in complementary pairs, dummies cancelled the fine tree's gate charge, and a small amplifier trimmed the dump node to obus. Scratch glitch runs from the operating point beside the carry gave the following charges.

| Carry, condition | Present cell (fC) | Trial cell (fC) |
|---|---|---|
| 2047 to 2048, tt | +1.87 | +0.032 |
| 2048 to 2047, tt | -3.05 | +0.011 |
| 2047 to 2048, ss | | +0.018 |
| 1727 to 1728, ss | | +0.020 |

The trial cell has 962 transistors against 298, 664 more of them in the decoders. The loop bench's whole-core runs cost in proportion to the device count, so its loop bench run at ss, ratio 10, took 67 CPU-minutes against about 35, and the DAC bench took 19 CPU-minutes against 79 s, because every point of its code sweep needed gmin stepping. The DAC bench's own glitch run on the trial cell read 0.76 fC at tt, with the same negative charge on every step including an LSB step, which points to a bias node disturbed by the run's first jump rather than to the carries. That was not resolved.

**Fix.** Not in the cell yet. The decoders must leave the analog cell, so that the decoded row and column lines come from the logic through kit drivers and the cell keeps only sources, fingers and switches, and the DAC bench's glitch run must start each carry from its own settled state. The pending row dac-carry-glitch holds the case.

**Run.** Scratch glitch decks of the DAC bench at tt and ss on each version of the trial cell, `signoff sim` of the dac bench at tt and of the loop bench at ss, ratio 10, on the trial cell (ten_cycle_correction met at code 1719, spur -68.6 dBc).
