* =============================================================================
* swaps_blocks.sp    neighbours for the block swaps of the loop
* =============================================================================

* -----------------------------------------------------------------------------
* integral_dac_scaled
* -----------------------------------------------------------------------------
* integral_dac_bhv with the LSB of the transistor DAC (1/256 of the bias
* input, 16 uA full scale at 1 uA). The behavioural DAC's 1/64 suits the
* behavioural ring bias only, and would give the transistor ring bias four
* times the integral gain of the real DAC.
.subckt integral_dac_scaled dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ en ibias iout vdd vss
Vsense  ibias  sink  0
Rterm   sink   vss   300k

Bdac    iout  vss  I = (v(en, vss) > 0.5 * v(vdd, vss)) * i(Vsense) / 256 * (
+     2048 * (v(dac11, vss) > 0.5 * v(vdd, vss)) + 1024 * (v(dac10, vss) > 0.5 * v(vdd, vss))
+   +  512 * (v(dac9, vss)  > 0.5 * v(vdd, vss)) +  256 * (v(dac8, vss)  > 0.5 * v(vdd, vss))
+   +  128 * (v(dac7, vss)  > 0.5 * v(vdd, vss)) +   64 * (v(dac6, vss)  > 0.5 * v(vdd, vss))
+   +   32 * (v(dac5, vss)  > 0.5 * v(vdd, vss)) +   16 * (v(dac4, vss)  > 0.5 * v(vdd, vss))
+   +    8 * (v(dac3, vss)  > 0.5 * v(vdd, vss)) +    4 * (v(dac2, vss)  > 0.5 * v(vdd, vss))
+   +    2 * (v(dac1, vss)  > 0.5 * v(vdd, vss)) +        (v(dac0, vss)  > 0.5 * v(vdd, vss)))
.ends
