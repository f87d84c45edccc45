vco bench: ring, ring bias and integral DAC stepped through every band at DAC zero and full scale
* =============================================================================
* vco.sp    oscillator band edges, summing node and power
* =============================================================================

.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* Code schedule
* -----------------------------------------------------------------------------
* Two transients walk bands 0 to 7, the first with the DAC at zero and the
* second at full scale, each from its own operating point, so that no DAC
* step and its carry tail enter a measurement. At the slowest condition (ff
* at the bottom bands, ss and -40 C at the top) each segment holds the
* settling time that vco_post.py allows and 3.5 periods, or 5.5 periods
* after a band load is switched in and 4.4 after one is switched out.
.param walk=0 edge=10p
.param a0=4.6n  a1=3.0n  a2=3.2n  a3=2.15n a4=3.15n a5=1.45n a6=1.55n a7=1.05n
.param f0=3.7n  f1=2.05n f2=2.2n  f3=1.5n  f4=2.75n f5=1.0n  f6=1.1n  f7=0.82n
.param d0={walk ? f0 : a0} d1={walk ? f1 : a1} d2={walk ? f2 : a2} d3={walk ? f3 : a3}
.param d4={walk ? f4 : a4} d5={walk ? f5 : a5} d6={walk ? f6 : a6} d7={walk ? f7 : a7}
.param t1={d0}    t2={t1+d1}  t3={t2+d2}  t4={t3+d3}
.param t5={t4+d4} t6={t5+d5}  t7={t6+d6}  t8={t7+d7}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The oscillator has its own supply so that its power holds only the ring,
* the ring bias and the DAC. Drivers, loads and the bias cell use vddaux.
Vdd      vdd     0  {vdd}
Vaux     vddaux  0  {vdd}
Vhalf    vhalf   0  {vdd/2}

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
* The pump and OTA outputs of the bias cell end in diodes like their
* consumers' own.
Xbias    stby vref ipump idacbias iband iota iv2i vddaux 0  bias
Npumpd   ipump   ipump   0  0  nmos_lvt  l=40n nfin=2
Notad    iota    iota    0  0  nmos_lvt  l=40n nfin=2

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------
* vctrl is held at vdd/2 through the loop resistor and ripple capacitor.
Rctrl    vhalf   vctrl  {43k*res_scale}
Cctrl    vctrl   0      {40f*cap_scale}
Vstart   start   0  pwl(0 0 10p 0 20p {vdd})
Xstop    0 vddaux start   stop    INVx2_ASAP7_75t_R
Vawake   awake   0  {vdd}
Xstby    0 vddaux awake   stby    INVx1_ASAP7_75t_R
Xen      0 vddaux stby    en      INVx1_ASAP7_75t_R

* band and DAC codes, each source the complement of its kit inverter's output
Vband2   nband2  0  pwl(0 {vdd} {t4-edge} {vdd} {t4} 0)
Vband1   nband1  0  pwl(0 {vdd} {t2-edge} {vdd} {t2} 0 {t4-edge} 0 {t4} {vdd} {t6-edge} {vdd} {t6} 0)
Vband0   nband0  0  pwl(0 {vdd} {t1-edge} {vdd} {t1} 0 {t2-edge} 0 {t2} {vdd} {t3-edge} {vdd} {t3} 0
+                       {t4-edge} 0 {t4} {vdd} {t5-edge} {vdd} {t5} 0 {t6-edge} 0 {t6} {vdd}
+                       {t7-edge} {vdd} {t7} 0)
Vdac     ndac    0  {vdd*(1-walk)}
Xband2   0 vddaux nband2  band2   INVx2_ASAP7_75t_R
Xband1   0 vddaux nband1  band1   INVx1_ASAP7_75t_R
Xband0   0 vddaux nband0  band0   INVx1_ASAP7_75t_R
Xdac     0 vddaux ndac    dac     INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias
Xidac    dac dac dac dac dac dac dac dac dac dac dac dac
+        en idacbias isum vdd 0  integral_dac
Xring    outp outn band2 band1 band0 stop pbias nbias vdd 0  ring

* divider and output buffer inputs
Xloadp   0 vddaux outp  loadp  INVx2_ASAP7_75t_R
Xloadn   0 vddaux outn  loadn  INVx2_ASAP7_75t_R

* The OSDI transistors have no Newton voltage limiting, and the operating
* point at -40 C stalls without a start near the bias levels.
.nodeset v(iband)=0.35 v(iv2i)=0.25 v(idacbias)=0.45 v(isum)=0.42 v(pbias)=0.42 v(nbias)=0.26

* A 4 ps step moves the fastest band edge by 0.2 % against a 3 ps step and
* costs a fifth less.
.options method=trap
.tran 4p {t8} 0 4p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vco_dac0.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
destroy all
alterparam walk=1
reset
run
wrdata vco_dacfull.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
.endc

.end
