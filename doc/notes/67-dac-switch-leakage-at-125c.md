# 67 DAC carry error from switch leakage at 125 C

**Symptom.** The DAC bench gave a worst DNL of 0.76 LSB at ff, 0.665 V and 125 C and 0.51 LSB at ss (125 C), against 0.11 LSB at tt. Every coarse carry had a positive error, the largest at codes 2048 and 3840, and every 32-code carry had 0.2 to 0.3 LSB. With iout held at 0.437 V and an ideal 1 uA reference the step at 2048 and 3840 was about two LSB at ff and 125 C.

**Cause.** The output and dump switches were slvt. At 125 C an off slvt switch with a few tens of mV across it leaks a few nA, and the networks tie the dump node, obus and the cascode drain of the divided source together through many off switches. The cascode drain of the divided source sits near 0.15 V, because its cascode carries no current, so the off switches beside it see 0.3 V. The leakage into that node is taken from the divided current, and the pattern of off switches changes at every carry. Turning the coarse networks lvt brought the two steps to 0.38 and 0.60 LSB, the middle networks and the fine tree lvt to 0.79 and 0.60 LSB, and both to 0.13 and 0.12 LSB.

**Fix.** The coarse and middle output and dump switches are lvt. The middle and fine select trees stay slvt, because with lvt trees the 32-code carries reached 0.33 LSB at ss, 0.665 V and -40 C, where the tree switches have little gate drive. With this split the held-iout runs gave 0.22 and 0.28 LSB at ff and 125 C and at most 0.16 LSB at ss and -40 C. The coarse cascode drains keep about 80 mV above their sources at ss and -40 C. The bench then gave a worst DNL of 0.25 LSB at ff, 0.665 V and 125 C and 0.20 LSB at ss.

**Run.** integral_dac alone with an ideal 1 uA reference, iout held at 0.437 V (ff, 0.665 V, 125 C) or 0.36 V (ss, 0.665 V, -40 C), operating points at codes 1792, 2047, 2048, 3584, 3807, 3808, 3839, 3840, 4063, 4064 and 4095 in plain ngspice, and the DAC bench at the five sign-off conditions before and after.
