# 14 Stopped ring draws 37 uW

**Symptom.** The standby operating point at tt (ring stopped, ring_bias in standby, DAC disabled, idac bias off) drew 37.4 uW from the oscillator supply. The same point without the ring drew 0.02 uW.

**Cause.** Every stage parks outp low and outn high, but the ring has an odd inversion, so stage 1 receives its inputs crossed. In that stage the parked-high outn reaches vtop through the latch PMOS, and vtop drives outp high through the input PMOS against the park NMOS. The head switch is open, yet the two one-fin park devices carried about 50 uA in series.

**Fix.** Both park devices are weak (rvt, l=300n, one fin). The fight current fell and the standby draw of ring, ring_bias and DAC became 8.6 uW at tt. Bands 0 and 7 at DAC 0 and 4095 moved by less than 0.05 % at tt and ss.

**Run.** A standby operating point of benches/vco.sp at tt in plain ngspice, with and without the ring, and the vco bench cut to bands 0 and 7 at tt and ss.
