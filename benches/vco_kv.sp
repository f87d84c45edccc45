vco_kv bench: oscillator gain about vref at the codes nearest 2.5 and 5.0 GHz
* =============================================================================
* vco_kv.sp    oscillator gain at two band and DAC codes
* =============================================================================

.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* Codes and schedule
* -----------------------------------------------------------------------------
* kv_low_band, kv_low_code, kv_high_band and kv_high_code come from signoff
* (--at) alone, because a .param line here would override them. Each run
* holds its DAC code from the operating point and sets the band with the
* ring start. vctrl starts 60 mV below vref and steps up twice by 60 mV, so
* no segment follows a step down, which settles slower.
.param high=0 edge=10p
.param lowband={kv_low_band} lowcode={kv_low_code} highband={kv_high_band} highcode={kv_high_code}
.param band={high ? highband : lowband}
.param code={high ? highcode : lowcode}
.param window={high ? 1.2n : 2.0n}
.param tmax={high ? 5.7p : 9.7p}
.param up1={2.4n+window} up2={up1+2n+window} tstop={up2+2n+window}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd     0  {vdd}
Vaux     vddaux  0  {vdd}

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Xbias    stby vref ipump idacbias iband iota iv2i vddaux 0  bias
Npumpd   ipump   ipump   0  0  nmos_lvt  l=40n nfin=2
Notad    iota    iota    0  0  nmos_lvt  l=40n nfin=2

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------
* vctrl steps through 4.3 kOhm and the ripple capacitor, as in vco_full.
Vstep    vstep   0  pwl(0 {vdd/2-0.06} {up1-edge} {vdd/2-0.06} {up1} {vdd/2}
+                       {up2-edge} {vdd/2} {up2} {vdd/2+0.06})
Rctrl    vstep   vctrl  {4.3k*res_scale}
Cctrl    vctrl   0      {40f*cap_scale}
Vstart   start   0  pwl(0 0 10p 0 20p {vdd})
Xstop    0 vddaux start   stop    INVx2_ASAP7_75t_R
Vawake   awake   0  {vdd}
Xstby    0 vddaux awake   stby    INVx1_ASAP7_75t_R
Xen      0 vddaux stby    en      INVx1_ASAP7_75t_R

* band and DAC codes, each source the complement of its kit inverter's output
.param b2={floor(band/4)} b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
Vband2   nband2  0  pwl(0 {vdd} 10p {vdd} 20p {vdd*(1-b2)})
Vband1   nband1  0  pwl(0 {vdd} 10p {vdd} 20p {vdd*(1-b1)})
Vband0   nband0  0  pwl(0 {vdd} 10p {vdd} 20p {vdd*(1-b0)})
Xband2   0 vddaux nband2  band2   INVx2_ASAP7_75t_R
Xband1   0 vddaux nband1  band1   INVx1_ASAP7_75t_R
Xband0   0 vddaux nband0  band0   INVx1_ASAP7_75t_R

Vdac11   ndac11  0  {vdd*(1-(floor(code/2048)-2*floor(code/4096)))}
Vdac10   ndac10  0  {vdd*(1-(floor(code/1024)-2*floor(code/2048)))}
Vdac9    ndac9   0  {vdd*(1-(floor(code/512)-2*floor(code/1024)))}
Vdac8    ndac8   0  {vdd*(1-(floor(code/256)-2*floor(code/512)))}
Vdac7    ndac7   0  {vdd*(1-(floor(code/128)-2*floor(code/256)))}
Vdac6    ndac6   0  {vdd*(1-(floor(code/64)-2*floor(code/128)))}
Vdac5    ndac5   0  {vdd*(1-(floor(code/32)-2*floor(code/64)))}
Vdac4    ndac4   0  {vdd*(1-(floor(code/16)-2*floor(code/32)))}
Vdac3    ndac3   0  {vdd*(1-(floor(code/8)-2*floor(code/16)))}
Vdac2    ndac2   0  {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Vdac1    ndac1   0  {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Vdac0    ndac0   0  {vdd*(1-(code-2*floor(code/2)))}
Xdac11   0 vddaux ndac11  dac11   INVx1_ASAP7_75t_R
Xdac10   0 vddaux ndac10  dac10   INVx1_ASAP7_75t_R
Xdac9    0 vddaux ndac9   dac9    INVx1_ASAP7_75t_R
Xdac8    0 vddaux ndac8   dac8    INVx1_ASAP7_75t_R
Xdac7    0 vddaux ndac7   dac7    INVx1_ASAP7_75t_R
Xdac6    0 vddaux ndac6   dac6    INVx1_ASAP7_75t_R
Xdac5    0 vddaux ndac5   dac5    INVx1_ASAP7_75t_R
Xdac4    0 vddaux ndac4   dac4    INVx1_ASAP7_75t_R
Xdac3    0 vddaux ndac3   dac3    INVx1_ASAP7_75t_R
Xdac2    0 vddaux ndac2   dac2    INVx1_ASAP7_75t_R
Xdac1    0 vddaux ndac1   dac1    INVx1_ASAP7_75t_R
Xdac0    0 vddaux ndac0   dac0    INVx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias
Xidac    dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+        en idacbias isum vdd 0  integral_dac
Xring    outp outn band2 band1 band0 stop pbias nbias vdd 0  ring

* divider and output buffer inputs
Xloadp   0 vddaux outp  loadp  INVx2_ASAP7_75t_R
Xloadn   0 vddaux outn  loadn  INVx2_ASAP7_75t_R

* The OSDI transistors have no Newton voltage limiting, and the operating
* point at -40 C stalls without a start near the bias levels.
.nodeset v(iband)=0.35 v(iv2i)=0.25 v(idacbias)=0.45 v(isum)=0.42 v(pbias)=0.42 v(nbias)=0.26

.options method=trap
.tran {tmax} {tstop} 0 {tmax}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vco_kv_low.dat v(outp) v(band2) v(band1) v(band0) v(vstep) v(isum) v(vref) i(vdd)
destroy all
alterparam high=1
reset
run
wrdata vco_kv_high.dat v(outp) v(band2) v(band1) v(band0) v(vstep) v(isum) v(vref) i(vdd)
.endc

.end
