vco bench: ring, ring bias and integral DAC stepped through every band at DAC zero and full scale
* =============================================================================
* vco.sp    oscillator band edges, summing node and power
* =============================================================================

.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* Code schedule
* -----------------------------------------------------------------------------
* Four transients each walk four bands: bands 0 to 3, then 4 to 7, first
* with the DAC at zero and then at full scale. Each starts from the
* operating point of band 0 at its DAC code, which converges at every
* condition, and an upper run sets band2 with the ring start. No DAC step
* and its carry tail enter a measurement. At the slowest condition (ff at
* the bottom bands, ss and -40 C at the top) each segment holds the settling
* time that vco_post.py allows and 3.5 periods, or 5.5 periods after a band
* load is switched in and 4.4 after one is switched out.
.param full=0 upper=0 edge=10p
.param a0=5.2n  a1=3.0n  a2=3.2n  a3=2.15n a4=3.75n a5=1.45n a6=1.55n a7=1.05n
.param f0=4.3n  f1=2.05n f2=2.2n  f3=1.5n  f4=3.35n f5=1.0n  f6=1.1n  f7=0.82n
.param d0={full ? (upper ? f4 : f0) : (upper ? a4 : a0)}
.param d1={full ? (upper ? f5 : f1) : (upper ? a5 : a1)}
.param d2={full ? (upper ? f6 : f2) : (upper ? a6 : a2)}
.param d3={full ? (upper ? f7 : f3) : (upper ? a7 : a3)}
.param t1={d0} t2={t1+d1} t3={t2+d2} t4={t3+d3}

* Each run's step gives 30 points a period at its fastest band at ff, 0.665 V
* and 125 C (3.4, 5.8, 4.4 and 7.4 GHz). Against 4 ps in every run the band
* edges move by 0.23 % at most. The full-scale lower run takes 7.0 ps, because
* at ff, 0.735 V and -40 C a 7.6 ps step stopped on a time step at xbias.gng
* just after the change to band 2.
.param tmax={full ? (upper ? 4.5p : 7.0p) : (upper ? 5.7p : 9.7p)}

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
Vband2   nband2  0  pwl(0 {vdd} 10p {vdd} 20p {vdd*(1-upper)})
Vband1   nband1  0  pwl(0 {vdd} {t2-edge} {vdd} {t2} 0)
Vband0   nband0  0  pwl(0 {vdd} {t1-edge} {vdd} {t1} 0 {t2-edge} 0 {t2} {vdd} {t3-edge} {vdd} {t3} 0)
Vdac     ndac    0  {vdd*(1-full)}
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

.options method=trap
.tran {tmax} {t4} 0 {tmax}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vco_dac0_lower.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
destroy all
alterparam upper=1
reset
run
wrdata vco_dac0_upper.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
destroy all
alterparam full=1
alterparam upper=0
reset
run
wrdata vco_full_lower.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
destroy all
alterparam upper=1
reset
run
wrdata vco_full_upper.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
.endc

.end
