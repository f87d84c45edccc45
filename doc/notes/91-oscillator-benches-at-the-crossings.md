# 91 Oscillator benches at the crossings

**Symptom.** With one transient that walked the bands at DAC zero, stepped the DAC to full scale in band 7 and walked back down, the vco bench failed at ss, 0.665 V and -40 C with "band 7 DAC 4095: period still moving by 0.39 % across the window". Separately, the run decks of the vco and vco_full benches at ss and ff set res_scale and cap_scale to 1 after the corner's own values.

**Cause.** After the DAC step from 0 to 4095 the ring frequency settled with a time constant of about 0.6 ns at ss and -40 C, and 2 ns after the step it was still 0.5 % below its final value. The sum current reaches the stage gates through the summing diode and the hold capacitors, and the diode's gm is lowest there. The scales were set by a `.param` line of the benches, written for running them without signoff, and ngspice keeps the last definition of a name (note 74). Every ss and ff run of the oscillator before this note, notes 60 to 64 included, therefore ran with typical resistors and capacitors.

**Fix.** The DAC-zero and full-scale walks are separate transients, each from its own operating point, so no DAC step enters the range figures. The `.param` line is gone from both benches, which take vdd, res_scale, cap_scale and wire_cap from signoff alone. The crossings were run again with the corner scales (note 90).

**Run.** benches/vco.sp through `signoff sim` at ss with `--at temp=-40 --at vdd=0.665`, one transient and then two, and the run decks under build/ that signoff wrote for ss and ff.
