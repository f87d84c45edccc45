vco_full bench: oscillator gain, DAC step and power of every band at mid-scale
* =============================================================================
* vco_full.sp    oscillator gains of every band
* =============================================================================

.param wire_cap=0.15e-15 res_scale=1.0 cap_scale=1.0
.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* Code schedule
* -----------------------------------------------------------------------------
* Each band runs six segments: DAC 1792 and 2304 with vctrl at vref, then
* DAC 2304 with vctrl at vref -100, -25, +25 and +100 mV. A segment holds
* its settling time (fall after a step down, rise after a step up) and a
* window of 3.6 periods at ss and -40 C.
.param edge=10p fall=4n rise=2n
.param w0=3.0n w1=2.5n w2=2.05n w3=1.55n
.param w4=1.35n w5=1.15n w6=0.95n w7=0.75n
.param b0=0
.param code0={b0+fall+w0}  neg0={code0+rise+w0}  low0={neg0+fall+w0}  high0={low0+rise+w0}  pos0={high0+rise+w0}  b1={pos0+rise+w0}
.param code1={b1+fall+w1}  neg1={code1+rise+w1}  low1={neg1+fall+w1}  high1={low1+rise+w1}  pos1={high1+rise+w1}  b2={pos1+rise+w1}
.param code2={b2+fall+w2}  neg2={code2+rise+w2}  low2={neg2+fall+w2}  high2={low2+rise+w2}  pos2={high2+rise+w2}  b3={pos2+rise+w2}
.param code3={b3+fall+w3}  neg3={code3+rise+w3}  low3={neg3+fall+w3}  high3={low3+rise+w3}  pos3={high3+rise+w3}  b4={pos3+rise+w3}
.param code4={b4+fall+w4}  neg4={code4+rise+w4}  low4={neg4+fall+w4}  high4={low4+rise+w4}  pos4={high4+rise+w4}  b5={pos4+rise+w4}
.param code5={b5+fall+w5}  neg5={code5+rise+w5}  low5={neg5+fall+w5}  high5={low5+rise+w5}  pos5={high5+rise+w5}  b6={pos5+rise+w5}
.param code6={b6+fall+w6}  neg6={code6+rise+w6}  low6={neg6+fall+w6}  high6={low6+rise+w6}  pos6={high6+rise+w6}  b7={pos6+rise+w6}
.param code7={b7+fall+w7}  neg7={code7+rise+w7}  low7={neg7+fall+w7}  high7={low7+rise+w7}  pos7={high7+rise+w7}  b8={pos7+rise+w7}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0  {vdd}
Vaux     vddaux  0  {vdd}
Vhalf    vhalf   0  {vdd/2}

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Xbias    stby vref ipump idacbias iband iota iv2i vddaux 0  bias
Npumpd   ipump   ipump   0  0  nmos_lvt  l=40n nfin=2
Notad    iota    iota    0  0  nmos_lvt  l=40n nfin=2

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------
* vctrl steps through 4.3 kOhm and the ripple capacitor, so that each step
* settles in well under a nanosecond.
Rctrl    vstep   vctrl  {4.3k*res_scale}
Cctrl    vctrl   0      {40f*cap_scale}
Vstart   start   0  pwl(0 0 10p 0 20p {vdd})
Xstop    0 vddaux start   stop    INVx2_ASAP7_75t_R
Vawake   awake   0  {vdd}
Xstby    0 vddaux awake   stby    INVx1_ASAP7_75t_R
Xen      0 vddaux stby    en      INVx1_ASAP7_75t_R
Xzero    0 vddaux awake   zero    INVx1_ASAP7_75t_R
Xone     0 vddaux zero    one     INVx1_ASAP7_75t_R

* codes, each source the complement of its kit inverter's output
* DAC 1792 and 2304 differ in dac11 to dac9 only, and dac8 is 1 in both.
Vband2   nband2  0  pwl(0 {vdd}
+                     {b4-edge} {vdd} {b4} 0)
Vband1   nband1  0  pwl(0 {vdd}
+                     {b2-edge} {vdd} {b2} 0
+                     {b4-edge} 0 {b4} {vdd}
+                     {b6-edge} {vdd} {b6} 0)
Vband0   nband0  0  pwl(0 {vdd}
+                     {b1-edge} {vdd} {b1} 0
+                     {b2-edge} 0 {b2} {vdd}
+                     {b3-edge} {vdd} {b3} 0
+                     {b4-edge} 0 {b4} {vdd}
+                     {b5-edge} {vdd} {b5} 0
+                     {b6-edge} 0 {b6} {vdd}
+                     {b7-edge} {vdd} {b7} 0)
Vdac11   ndac11  0  pwl(0 {vdd}
+                     {code0-edge} {vdd} {code0} 0
+                     {b1-edge} 0 {b1} {vdd} {code1-edge} {vdd} {code1} 0
+                     {b2-edge} 0 {b2} {vdd} {code2-edge} {vdd} {code2} 0
+                     {b3-edge} 0 {b3} {vdd} {code3-edge} {vdd} {code3} 0
+                     {b4-edge} 0 {b4} {vdd} {code4-edge} {vdd} {code4} 0
+                     {b5-edge} 0 {b5} {vdd} {code5-edge} {vdd} {code5} 0
+                     {b6-edge} 0 {b6} {vdd} {code6-edge} {vdd} {code6} 0
+                     {b7-edge} 0 {b7} {vdd} {code7-edge} {vdd} {code7} 0)
Vdac109  ndac109 0  pwl(0 0
+                     {code0-edge} 0 {code0} {vdd}
+                     {b1-edge} {vdd} {b1} 0 {code1-edge} 0 {code1} {vdd}
+                     {b2-edge} {vdd} {b2} 0 {code2-edge} 0 {code2} {vdd}
+                     {b3-edge} {vdd} {b3} 0 {code3-edge} 0 {code3} {vdd}
+                     {b4-edge} {vdd} {b4} 0 {code4-edge} 0 {code4} {vdd}
+                     {b5-edge} {vdd} {b5} 0 {code5-edge} 0 {code5} {vdd}
+                     {b6-edge} {vdd} {b6} 0 {code6-edge} 0 {code6} {vdd}
+                     {b7-edge} {vdd} {b7} 0 {code7-edge} 0 {code7} {vdd})
Vstep    vstep   0  pwl(0 {vdd/2}
+                     {neg0-edge} {vdd/2} {neg0} {vdd/2-0.1} {low0-edge} {vdd/2-0.1} {low0} {vdd/2-0.025}
+                     {high0-edge} {vdd/2-0.025} {high0} {vdd/2+0.025} {pos0-edge} {vdd/2+0.025} {pos0} {vdd/2+0.1}
+                     {b1-edge} {vdd/2+0.1} {b1} {vdd/2}
+                     {neg1-edge} {vdd/2} {neg1} {vdd/2-0.1} {low1-edge} {vdd/2-0.1} {low1} {vdd/2-0.025}
+                     {high1-edge} {vdd/2-0.025} {high1} {vdd/2+0.025} {pos1-edge} {vdd/2+0.025} {pos1} {vdd/2+0.1}
+                     {b2-edge} {vdd/2+0.1} {b2} {vdd/2}
+                     {neg2-edge} {vdd/2} {neg2} {vdd/2-0.1} {low2-edge} {vdd/2-0.1} {low2} {vdd/2-0.025}
+                     {high2-edge} {vdd/2-0.025} {high2} {vdd/2+0.025} {pos2-edge} {vdd/2+0.025} {pos2} {vdd/2+0.1}
+                     {b3-edge} {vdd/2+0.1} {b3} {vdd/2}
+                     {neg3-edge} {vdd/2} {neg3} {vdd/2-0.1} {low3-edge} {vdd/2-0.1} {low3} {vdd/2-0.025}
+                     {high3-edge} {vdd/2-0.025} {high3} {vdd/2+0.025} {pos3-edge} {vdd/2+0.025} {pos3} {vdd/2+0.1}
+                     {b4-edge} {vdd/2+0.1} {b4} {vdd/2}
+                     {neg4-edge} {vdd/2} {neg4} {vdd/2-0.1} {low4-edge} {vdd/2-0.1} {low4} {vdd/2-0.025}
+                     {high4-edge} {vdd/2-0.025} {high4} {vdd/2+0.025} {pos4-edge} {vdd/2+0.025} {pos4} {vdd/2+0.1}
+                     {b5-edge} {vdd/2+0.1} {b5} {vdd/2}
+                     {neg5-edge} {vdd/2} {neg5} {vdd/2-0.1} {low5-edge} {vdd/2-0.1} {low5} {vdd/2-0.025}
+                     {high5-edge} {vdd/2-0.025} {high5} {vdd/2+0.025} {pos5-edge} {vdd/2+0.025} {pos5} {vdd/2+0.1}
+                     {b6-edge} {vdd/2+0.1} {b6} {vdd/2}
+                     {neg6-edge} {vdd/2} {neg6} {vdd/2-0.1} {low6-edge} {vdd/2-0.1} {low6} {vdd/2-0.025}
+                     {high6-edge} {vdd/2-0.025} {high6} {vdd/2+0.025} {pos6-edge} {vdd/2+0.025} {pos6} {vdd/2+0.1}
+                     {b7-edge} {vdd/2+0.1} {b7} {vdd/2}
+                     {neg7-edge} {vdd/2} {neg7} {vdd/2-0.1} {low7-edge} {vdd/2-0.1} {low7} {vdd/2-0.025}
+                     {high7-edge} {vdd/2-0.025} {high7} {vdd/2+0.025} {pos7-edge} {vdd/2+0.025} {pos7} {vdd/2+0.1})
Xband2   0 vddaux nband2  band2   INVx2_ASAP7_75t_R
Xband1   0 vddaux nband1  band1   INVx1_ASAP7_75t_R
Xband0   0 vddaux nband0  band0   INVx1_ASAP7_75t_R
Xdac11   0 vddaux ndac11  dac11   INVx1_ASAP7_75t_R
Xdac10   0 vddaux ndac109 dac10   INVx1_ASAP7_75t_R
Xdac9    0 vddaux ndac109 dac9    INVx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias
Xidac    dac11 dac10 dac9 one zero zero zero zero zero zero zero zero
+        en idacbias isum vdd 0  integral_dac
Xring    outp outn band2 band1 band0 stop pbias nbias vdd 0  ring

* divider and output buffer inputs
Xloadp   0 vddaux outp  loadp  INVx2_ASAP7_75t_R
Xloadn   0 vddaux outn  loadn  INVx2_ASAP7_75t_R

* The OSDI transistors have no Newton voltage limiting, and the operating
* point at -40 C stalls without a start near the bias levels.
.nodeset v(iband)=0.35 v(iv2i)=0.25 v(idacbias)=0.15 v(isum)=0.42 v(pbias)=0.42 v(nbias)=0.26

.options method=trap
.tran 4p {b8} 0 4p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vco_full.dat v(outp) v(band2) v(band1) v(band0) v(dac11) v(dac10) v(dac9) v(one) v(vstep) v(isum) i(vdd)
.endc

.end
