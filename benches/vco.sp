vco bench: ring, ring bias and integral DAC stepped through every band at DAC zero and full scale
* =============================================================================
* vco.sp    oscillator band edges, summing node and power
* =============================================================================

.param wire_cap=0.15e-15 res_scale=1.0 cap_scale=1.0
.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* Code schedule
* -----------------------------------------------------------------------------
* One transient walks bands 0 to 7 with the DAC at zero, steps the DAC to
* full scale, then walks back from band 7 to band 0. The sum current only
* rises or stays at each step, because a falling sum current settles more
* slowly through the hold capacitors. At ss and -40 C, the slowest
* condition, each segment holds the settling time that vco_post.py allows
* and 3.5 periods, or 5.5 periods after a band load is switched in and 4.4
* after one is switched out.
.param edge=10p
.param d0=5.5n  d1=3.9n  d2=3.9n  d3=2.4n  d4=3.5n  d5=1.7n  d6=1.7n  d7=1.05n
.param d8=2.7n  d9=1.15n d10=1.4n d11=1.65n d12=3.1n d13=2.5n  d14=3.1n  d15=3.7n
.param t1={d0}      t2={t1+d1}   t3={t2+d2}   t4={t3+d3}
.param t5={t4+d4}   t6={t5+d5}   t7={t6+d6}   t8={t7+d7}
.param t9={t8+d8}   t10={t9+d9}  t11={t10+d10} t12={t11+d11}
.param t13={t12+d12} t14={t13+d13} t15={t14+d14} t16={t15+d15}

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
Vband2   nband2  0  pwl(0 {vdd} {t4-edge} {vdd} {t4} 0 {t12-edge} 0 {t12} {vdd})
Vband1   nband1  0  pwl(0 {vdd} {t2-edge} {vdd} {t2} 0 {t4-edge} 0 {t4} {vdd} {t6-edge} {vdd} {t6} 0
+                       {t10-edge} 0 {t10} {vdd} {t12-edge} {vdd} {t12} 0 {t14-edge} 0 {t14} {vdd})
Vband0   nband0  0  pwl(0 {vdd} {t1-edge} {vdd} {t1} 0 {t2-edge} 0 {t2} {vdd} {t3-edge} {vdd} {t3} 0
+                       {t4-edge} 0 {t4} {vdd} {t5-edge} {vdd} {t5} 0 {t6-edge} 0 {t6} {vdd}
+                       {t7-edge} {vdd} {t7} 0 {t9-edge} 0 {t9} {vdd} {t10-edge} {vdd} {t10} 0
+                       {t11-edge} 0 {t11} {vdd} {t12-edge} {vdd} {t12} 0 {t13-edge} 0 {t13} {vdd}
+                       {t14-edge} {vdd} {t14} 0 {t15-edge} 0 {t15} {vdd})
Vdac     ndac    0  pwl(0 {vdd} {t8-edge} {vdd} {t8} 0)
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
.nodeset v(iband)=0.35 v(iv2i)=0.25 v(idacbias)=0.15 v(isum)=0.42 v(pbias)=0.42 v(nbias)=0.26

* A 4 ps step moves the fastest band edge by 0.2 % against a 3 ps step and
* costs a fifth less.
.options method=trap
.tran 4p {t16} 0 4p

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vco.dat v(outp) v(band2) v(band1) v(band0) v(dac) v(isum) i(vdd)
.endc

.end
