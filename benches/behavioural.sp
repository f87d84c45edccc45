* =============================================================================
* behavioural.sp    behavioural stand-ins for the analog blocks
* =============================================================================
* Every subcircuit has the port list of its transistor cell, so an instance can
* be swapped by changing its subckt name. Bias inputs are terminated in a sense
* source and a resistor in place of the diode-connected NMOS.

* -----------------------------------------------------------------------------
* bias_bhv
* -----------------------------------------------------------------------------
.subckt bias_bhv stby vref ipump idac iband iota iv2i vdd vss
Bvref   vrefsrc  vss  V = 0.5 * v(vdd, vss)
Rvref   vrefsrc  vref 100k

* pump and DAC units are gated in standby
Bipump  vdd  ipump  I = 1u * (v(stby, vss) > 0.5 * v(vdd, vss) ? 0 : 1)
Bidac   vdd  idac   I = 1u * (v(stby, vss) > 0.5 * v(vdd, vss) ? 0 : 1)
Biband  vdd  iband  I = 2u
Biota   vdd  iota   I = 1u
Biv2i   vdd  iv2i   I = 1u
.ends

* -----------------------------------------------------------------------------
* pfd_bhv
* -----------------------------------------------------------------------------
.subckt pfd_bhv ref fb up upb dn dnb vdd vss
Ain     [ref fb]  [refd fbd]  sense
Ahigh   one  high
Aup     one  refd  null  clear  upd  upbd  flop
Adn     one  fbd   null  clear  dnd  dnbd  flop

* 29 ps in the AND plus 1 ps of flop reset give the 30 ps overlap
Aclear  [upd dnd]  clear  resetgate
Aout    [upd upbd dnd dnbd]  [up upb dn dnb]  drive

.model sense      adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1e-12 fall_delay = 1e-12)
.model high       d_pullup(load = 1e-15)
.model flop       d_dff(clk_delay = 10e-12 set_delay = 1e-12 reset_delay = 1e-12 ic = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.model resetgate  d_and(rise_delay = 29e-12 fall_delay = 1e-12)
.model drive      dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 10e-12 t_fall = 10e-12)
.ends

* -----------------------------------------------------------------------------
* charge_pump_bhv
* -----------------------------------------------------------------------------
.subckt charge_pump_bhv up upb dn dnb trim3 trim2 trim1 trim0 en ibias out vdd vss
Vsense  ibias  sink  0
Rterm   sink   vss   300k

Bpump   vss  out  I = (8 + 8 * (v(trim3, vss) > 0.5 * v(vdd, vss)) + 4 * (v(trim2, vss) > 0.5 * v(vdd, vss))
+                      + 2 * (v(trim1, vss) > 0.5 * v(vdd, vss)) + (v(trim0, vss) > 0.5 * v(vdd, vss)))
+                 * i(Vsense) * (v(en, vss) > 0.5 * v(vdd, vss))
+                 * (max(0, min(1, v(up, vss) / v(vdd, vss))) - max(0, min(1, v(dn, vss) / v(vdd, vss))))
.ends

* -----------------------------------------------------------------------------
* ota_resistor_bhv
* -----------------------------------------------------------------------------
* R = 43 kOhm for small signals. The output current is limited to 5 times the
* bias input, as the transistor OTA can only source its tail current. Rout
* keeps vctrl from floating in the first Newton iterations of the operating
* point, where en still reads low.
.subckt ota_resistor_bhv vref out en ibias vdd vss
Vsense  ibias  sink  0
Rterm   sink   vss   300k

Bota    vss  out  I = (v(en, vss) > 0.5 * v(vdd, vss)) * 5 * max(i(Vsense), 1n)
+                 * tanh((v(vref) - v(out)) / (43k * 5 * max(i(Vsense), 1n)))
Rout    out  vref  1G
.ends

* -----------------------------------------------------------------------------
* integral_dac_bhv
* -----------------------------------------------------------------------------
* One LSB is 1/64 of the bias input, so full scale is 64 uA at 1 uA.
.subckt integral_dac_bhv dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ en ibias iout vdd vss
Vsense  ibias  sink  0
Rterm   sink   vss   300k

Bdac    iout  vss  I = (v(en, vss) > 0.5 * v(vdd, vss)) * i(Vsense) / 64 * (
+     2048 * (v(dac11, vss) > 0.5 * v(vdd, vss)) + 1024 * (v(dac10, vss) > 0.5 * v(vdd, vss))
+   +  512 * (v(dac9, vss)  > 0.5 * v(vdd, vss)) +  256 * (v(dac8, vss)  > 0.5 * v(vdd, vss))
+   +  128 * (v(dac7, vss)  > 0.5 * v(vdd, vss)) +   64 * (v(dac6, vss)  > 0.5 * v(vdd, vss))
+   +   32 * (v(dac5, vss)  > 0.5 * v(vdd, vss)) +   16 * (v(dac4, vss)  > 0.5 * v(vdd, vss))
+   +    8 * (v(dac3, vss)  > 0.5 * v(vdd, vss)) +    4 * (v(dac2, vss)  > 0.5 * v(vdd, vss))
+   +    2 * (v(dac1, vss)  > 0.5 * v(vdd, vss)) +        (v(dac0, vss)  > 0.5 * v(vdd, vss)))
.ends

* -----------------------------------------------------------------------------
* ring_bias_bhv
* -----------------------------------------------------------------------------
* nbias carries the normalised ring current (0.3 V for the band base alone)
* and pbias its mirror from vdd. Only ring_bhv reads them this way, so the two
* are swapped for transistors together. One DAC LSB adds 1e-4 of the base
* current and vctrl adds 0.4 per volt, which gives Kv = 0.4 x f per volt.
.subckt ring_bias_bhv vctrl vref idac iband iv2i stby pbias nbias vdd vss
Vband   iband  nband  0
Rband   nband  vss    150k
Viv2i   iv2i   niv2i  0
Riv2i   niv2i  vss    300k

* DAC sink node held 0.3 V under vdd
Vdac    vdd  idac  0.3

Bnbias  nbias  vss  V = 0.3 * (1 + 1e-4 * 128 * i(Vdac) / max(i(Vband), 1n))
+                        * (1 + 0.4 * v(vctrl, vref))
Bpbias  pbias  vss  V = v(vdd, vss) - v(nbias, vss)
.ends

* -----------------------------------------------------------------------------
* ring_bhv
* -----------------------------------------------------------------------------
* Phase integrator, 1 V a cycle on a 1 nF node. Band b starts at
* 1.9 GHz x 1.2^b. The phase is held until the first time step to keep the
* operating point finite, and starts a quarter cycle back so that a stopped
* ring rests with outp low.
.subckt ring_bhv outp outn band2 band1 band0 stop pbias nbias vdd vss
Bfreq   vss  phase  I = 1e-9 * (time > 0 ? 1 : 0) * (v(stop, vss) > 0.5 * v(vdd, vss) ? 0 : 1)
+                 * 1.9e9 * pow(1.2, 4 * (v(band2, vss) > 0.5 * v(vdd, vss))
+                                  + 2 * (v(band1, vss) > 0.5 * v(vdd, vss))
+                                  +     (v(band0, vss) > 0.5 * v(vdd, vss)))
+                 * v(nbias, vss) / 0.3
Cphase  phase  vss  1n
Rphase  phase  vss  1e12

Boutp   outp  vss  V = 0.5 * v(vdd, vss) * (1 + tanh(4 * sin(6.283185307179586 * (v(phase, vss) - 0.25))))
Boutn   outn  vss  V = 0.5 * v(vdd, vss) * (1 - tanh(4 * sin(6.283185307179586 * (v(phase, vss) - 0.25))))
.ends

* -----------------------------------------------------------------------------
* divider_bhv
* -----------------------------------------------------------------------------
* The count runs 1 to N and fb is high for counts 1 to N/2. Ratios below 2
* are not meaningful.
.subckt divider_bhv clk ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vdd vss
Ain     [clk rst ratio4 ratio3 ratio2 ratio1 ratio0]  [clkd rstd r4 r3 r2 r1 r0]  sense

* count
Aq0     d0  clkd  null  rstd  q0  qb0  flop
Aq1     d1  clkd  null  rstd  q1  qb1  flop
Aq2     d2  clkd  null  rstd  q2  qb2  flop
Aq3     d3  clkd  null  rstd  q3  qb3  flop
Aq4     d4  clkd  null  rstd  q4  qb4  flop

* terminal count at N
Ae0     [q0 r0]  e0  same
Ae1     [q1 r1]  e1  same
Ae2     [q2 r2]  e2  same
Ae3     [q3 r3]  e3  same
Ae4     [q4 r4]  e4  same
Aend    [e0 e1 e2 e3 e4]  last  gate
Anend   last  notlast  invert

* increment
Ac2     [q0 q1]  c2  gate
Ac3     [q0 q1 q2]  c3  gate
Ac4     [q0 q1 q2 q3]  c4  gate
As1     [q1 q0]  s1  differ
As2     [q2 c2]  s2  differ
As3     [q3 c3]  s3  differ
As4     [q4 c4]  s4  differ

* next state
Ad0     [last qb0]  d0  either
Ad1     [notlast s1]  d1  gate
Ad2     [notlast s2]  d2  gate
Ad3     [notlast s3]  d3  gate
Ad4     [notlast s4]  d4  gate

* output high from count 1 to N/2
Ah0     [q0 r1]  h0  same
Ah1     [q1 r2]  h1  same
Ah2     [q2 r3]  h2  same
Ah3     [q3 r4]  h3  same
Ah4     qb4  h4  buffer
Ahalf   [h0 h1 h2 h3 h4]  half  gate
Anhalf  half  nothalf  invert
Akeep   [fbq nothalf]  keep  gate
Afbd    [last keep]  fbd  either
Afb     fbd  clkd  null  rstd  fbq  fbqb  flop
Aout    [fbq]  [fb]  drive

.model sense   adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1e-12 fall_delay = 1e-12)
.model flop    d_dff(clk_delay = 15e-12 set_delay = 1e-12 reset_delay = 1e-12 ic = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.model same    d_xnor(rise_delay = 1e-12 fall_delay = 1e-12)
.model differ  d_xor(rise_delay = 1e-12 fall_delay = 1e-12)
.model gate    d_and(rise_delay = 1e-12 fall_delay = 1e-12)
.model either  d_or(rise_delay = 1e-12 fall_delay = 1e-12)
.model invert  d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
.model buffer  d_buffer(rise_delay = 1e-12 fall_delay = 1e-12)
.model drive   dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 15e-12 t_fall = 15e-12)
.ends

* -----------------------------------------------------------------------------
* sampler_bhv
* -----------------------------------------------------------------------------
.subckt sampler_bhv ref fb early vdd vss
Ain     [ref fb]  [refd fbd]  sense
Alatch  fbd  refd  null  null  earlyd  earlybd  flop
Aout    [earlyd]  [early]  drive

.model sense   adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1e-12 fall_delay = 1e-12)
.model flop    d_dff(clk_delay = 30e-12 set_delay = 1e-12 reset_delay = 1e-12 ic = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.model drive   dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 15e-12 t_fall = 15e-12)
.ends

* -----------------------------------------------------------------------------
* out_buffer_bhv
* -----------------------------------------------------------------------------
.subckt out_buffer_bhv in gate out vdd vss
Bout    out  vss  V = v(in, vss) * (v(gate, vss) > 0.5 * v(vdd, vss) ? 1 : 0)
.ends
