vco_full bench: oscillator gain, DAC step and power of every band near mid-scale
* =============================================================================
* vco_full.sp    oscillator gains of every band
* =============================================================================

.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* Code schedule
* -----------------------------------------------------------------------------
* The gain run holds the DAC at 2304 and each band runs five segments with
* vctrl at vref, then at vref -100, -25, +25 and +100 mV. A segment holds
* its settling time (fall after a step down, rise after a step up) and a
* window of three periods at the slowest condition. The step run holds the
* DAC at 1792 and vctrl at vref, and walks the bands on the vco bench's
* DAC-zero schedule. Each run starts from its own operating point, so no DAC
* step and its carry tail enters a measurement.
.param codestep=0 edge=10p
.param fall={codestep ? 0 : 4n} rise={codestep ? 0 : 2n} swing={codestep ? 0 : 1}
.param w0={codestep ? 0.92n : 2.1n}  w1={codestep ? 0.6n : 1.8n}   w2={codestep ? 0.64n : 1.55n} w3={codestep ? 0.43n : 1.3n}
.param w4={codestep ? 0.63n : 1.0n}  w5={codestep ? 0.29n : 0.9n}  w6={codestep ? 0.31n : 0.75n} w7={codestep ? 0.21n : 0.62n}
.param b0=0
.param neg0={b0+fall+w0}  low0={neg0+fall+w0}  high0={low0+rise+w0}  pos0={high0+rise+w0}  b1={pos0+rise+w0}
.param neg1={b1+fall+w1}  low1={neg1+fall+w1}  high1={low1+rise+w1}  pos1={high1+rise+w1}  b2={pos1+rise+w1}
.param neg2={b2+fall+w2}  low2={neg2+fall+w2}  high2={low2+rise+w2}  pos2={high2+rise+w2}  b3={pos2+rise+w2}
.param neg3={b3+fall+w3}  low3={neg3+fall+w3}  high3={low3+rise+w3}  pos3={high3+rise+w3}  b4={pos3+rise+w3}
.param neg4={b4+fall+w4}  low4={neg4+fall+w4}  high4={low4+rise+w4}  pos4={high4+rise+w4}  b5={pos4+rise+w4}
.param neg5={b5+fall+w5}  low5={neg5+fall+w5}  high5={low5+rise+w5}  pos5={high5+rise+w5}  b6={pos5+rise+w5}
.param neg6={b6+fall+w6}  low6={neg6+fall+w6}  high6={low6+rise+w6}  pos6={high6+rise+w6}  b7={pos6+rise+w6}
.param neg7={b7+fall+w7}  low7={neg7+fall+w7}  high7={low7+rise+w7}  pos7={high7+rise+w7}  b8={pos7+rise+w7}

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

* band and DAC codes, each source the complement of its kit inverter's output
* DAC 2304 and 1792 differ in dac11 to dac9, and dac8 is 1 in both.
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
Vstep    vstep   0  pwl(0 {vdd/2}
+                     {neg0-edge} {vdd/2} {neg0} {vdd/2-0.1*swing} {low0-edge} {vdd/2-0.1*swing} {low0} {vdd/2-0.025*swing}
+                     {high0-edge} {vdd/2-0.025*swing} {high0} {vdd/2+0.025*swing} {pos0-edge} {vdd/2+0.025*swing} {pos0} {vdd/2+0.1*swing}
+                     {b1-edge} {vdd/2+0.1*swing} {b1} {vdd/2}
+                     {neg1-edge} {vdd/2} {neg1} {vdd/2-0.1*swing} {low1-edge} {vdd/2-0.1*swing} {low1} {vdd/2-0.025*swing}
+                     {high1-edge} {vdd/2-0.025*swing} {high1} {vdd/2+0.025*swing} {pos1-edge} {vdd/2+0.025*swing} {pos1} {vdd/2+0.1*swing}
+                     {b2-edge} {vdd/2+0.1*swing} {b2} {vdd/2}
+                     {neg2-edge} {vdd/2} {neg2} {vdd/2-0.1*swing} {low2-edge} {vdd/2-0.1*swing} {low2} {vdd/2-0.025*swing}
+                     {high2-edge} {vdd/2-0.025*swing} {high2} {vdd/2+0.025*swing} {pos2-edge} {vdd/2+0.025*swing} {pos2} {vdd/2+0.1*swing}
+                     {b3-edge} {vdd/2+0.1*swing} {b3} {vdd/2}
+                     {neg3-edge} {vdd/2} {neg3} {vdd/2-0.1*swing} {low3-edge} {vdd/2-0.1*swing} {low3} {vdd/2-0.025*swing}
+                     {high3-edge} {vdd/2-0.025*swing} {high3} {vdd/2+0.025*swing} {pos3-edge} {vdd/2+0.025*swing} {pos3} {vdd/2+0.1*swing}
+                     {b4-edge} {vdd/2+0.1*swing} {b4} {vdd/2}
+                     {neg4-edge} {vdd/2} {neg4} {vdd/2-0.1*swing} {low4-edge} {vdd/2-0.1*swing} {low4} {vdd/2-0.025*swing}
+                     {high4-edge} {vdd/2-0.025*swing} {high4} {vdd/2+0.025*swing} {pos4-edge} {vdd/2+0.025*swing} {pos4} {vdd/2+0.1*swing}
+                     {b5-edge} {vdd/2+0.1*swing} {b5} {vdd/2}
+                     {neg5-edge} {vdd/2} {neg5} {vdd/2-0.1*swing} {low5-edge} {vdd/2-0.1*swing} {low5} {vdd/2-0.025*swing}
+                     {high5-edge} {vdd/2-0.025*swing} {high5} {vdd/2+0.025*swing} {pos5-edge} {vdd/2+0.025*swing} {pos5} {vdd/2+0.1*swing}
+                     {b6-edge} {vdd/2+0.1*swing} {b6} {vdd/2}
+                     {neg6-edge} {vdd/2} {neg6} {vdd/2-0.1*swing} {low6-edge} {vdd/2-0.1*swing} {low6} {vdd/2-0.025*swing}
+                     {high6-edge} {vdd/2-0.025*swing} {high6} {vdd/2+0.025*swing} {pos6-edge} {vdd/2+0.025*swing} {pos6} {vdd/2+0.1*swing}
+                     {b7-edge} {vdd/2+0.1*swing} {b7} {vdd/2}
+                     {neg7-edge} {vdd/2} {neg7} {vdd/2-0.1*swing} {low7-edge} {vdd/2-0.1*swing} {low7} {vdd/2-0.025*swing}
+                     {high7-edge} {vdd/2-0.025*swing} {high7} {vdd/2+0.025*swing} {pos7-edge} {vdd/2+0.025*swing} {pos7} {vdd/2+0.1*swing})
Xband2   0 vddaux nband2  band2   INVx2_ASAP7_75t_R
Xband1   0 vddaux nband1  band1   INVx1_ASAP7_75t_R
Vdac11   ndac11  0  {vdd*codestep}
Vdac109  ndac109 0  {vdd*(1-codestep)}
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
.nodeset v(iband)=0.35 v(iv2i)=0.25 v(idacbias)=0.45 v(isum)=0.42 v(pbias)=0.42 v(nbias)=0.26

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
wrdata vco_full.dat v(outp) v(band2) v(band1) v(band0) v(vstep) v(isum) i(vdd)
destroy all
alterparam codestep=1
reset
run
wrdata vco_full_step.dat v(outp) v(band2) v(band1) v(band0) v(vstep) v(isum) i(vdd)
.endc

.end
