# 10 DAC operating point lost beside a conducting switch

**Symptom.** The first integral_dac, with each thermometer element switched by a series-parallel network of the raw code bits, had no operating point at code 2048 (and 3072) at tt. Gmin and source stepping both failed, and the fallback transient operating point left iout 1.4 % off the value interpolated from codes 1792 and 2304. Removing an element that was off at that code changed iout by 1 uA, so the fallback solution could not be trusted.

**Cause.** In elements 3, 5, 6 and 7 a parallel dac11 switch conducted while the series pair beside it was off. The node inside the pair sat between two off switches whose outer terminals were a few millivolts apart, so its voltage was set by leakage alone and Newton could not settle it.

**Fix.** The upper two and lower two bits are decoded into row and column thermometer signals (row1, dac11, row3 and col1, dac9, col3) by four static gates. Element 4p+q is switched by row p+1 in parallel with row p in series with column q. A row can only be on when every lower row is on, so a series pair never floats beside a conducting parallel switch.

**Run.** integral_dac alone with iout held at 0.35 V, codes 0, 1024, 1792, 2048, 2304, 2560, 3072 and 4095 at tt in plain ngspice.
