gorelock hybrid loop on behavioural blocks with the accumulator RTL
* =============================================================================
* loop_behavioural.sp    hybrid loop, behavioural blocks, accumulator RTL
* =============================================================================
.include behavioural.sp

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
.param vdd       = 0.7
.param res_scale = 1.0
.param cap_scale = 1.0
.param wire_cap  = 0.15e-15

.param ratio     = 20
.param band      = 4          $ band 1 at ratio 10
.param trim      = 8
.param fref      = 250e6
.param period    = 4n
.param tstop     = 400n

* The preset is the DAC code of the behavioural ring nearest ratio x fref
* (1e-4 of the band base per LSB, bands at 1.9 GHz x 1.2^band).
.param preset    = {floor((ratio * fref / (1.9e9 * pow(1.2, band)) - 1) / 1e-4 + 0.5)}

* The ring is held in standby until twake, with the preset already loaded.
* Its first rising edge comes a quarter cycle after wake and fb follows ratio
* cycles later, so the ref edges are placed there and the loop starts in lock.
* 11.5 ps is the divider output delay less the ref driver delay.
.param twake     = 8n
.param tdelay    = {twake + 0.25 / (ratio * fref) + 11.5p - 2 * period}

* 100 ps phase step on ref, switched while both pulse trains are high
.param kstep     = 24
.param tstep     = {tdelay + kstep * period + 3n}
.param stepsize  = 100p

.param kmax      = {floor((tstop - tdelay - 2.1n) / period)}

* -----------------------------------------------------------------------------
* Supplies and static codes
* -----------------------------------------------------------------------------
Vdd      vdd     0  {vdd}
Votaen   ota_en  0  {vdd}
Vdacen   dac_en  0  {vdd}
Voeen    out_en  0  {vdd}
Vband2   band2   0  {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vband1   band1   0  {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vband0   band0   0  {vdd * (band - 2 * floor(band / 2))}
Vtrim3   trim3   0  {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
Vtrim2   trim2   0  {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
Vtrim1   trim1   0  {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim0   trim0   0  {vdd * (trim - 2 * floor(trim / 2))}
Vratio4  ratio4  0  {vdd * (floor(ratio / 16) - 2 * floor(ratio / 32))}
Vratio3  ratio3  0  {vdd * (floor(ratio / 8) - 2 * floor(ratio / 16))}
Vratio2  ratio2  0  {vdd * (floor(ratio / 4) - 2 * floor(ratio / 8))}
Vratio1  ratio1  0  {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
Vratio0  ratio0  0  {vdd * (ratio - 2 * floor(ratio / 2))}

* -----------------------------------------------------------------------------
* Reference with phase step
* -----------------------------------------------------------------------------
Vearly   early_train  0  PULSE({vdd} 0 {tdelay} 10p 10p {period/2 - 10p} {period})
Vlate    late_train   0  PULSE({vdd} 0 {tdelay + stepsize} 10p 10p {period/2 - 10p} {period})
Bselect  ref_in       0  V = time < tstep ? v(early_train) : v(late_train)
Xrefdrv  0 vdd ref_in ref INVx2_ASAP7_75t_R
Cref     ref  0  1f

* standby and divider reset, both released around twake
Vstbyin  stby_in  0  PWL(0 0 {twake - 10p} 0 {twake} {vdd})
Xstbydrv 0 vdd stby_in stby INVx1_ASAP7_75t_R
Vrstin   rst_in   0  PWL(0 0 {twake - 1n - 10p} 0 {twake - 1n} {vdd})
Xrstdrv  0 vdd rst_in div_rst INVx1_ASAP7_75t_R

* The pump is enabled after the first fb edge has cleared the PFD, which has
* seen ref edges alone since wake.
Vcpenin  cp_en_in  0  PWL(0 {vdd} {twake + 5n - 10p} {vdd} {twake + 5n} 0)
Xcpendrv 0 vdd cp_en_in cp_en INVx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------
Xbias    stby vref ipump idac iband iota iv2i vdd 0  bias_bhv
Xpfd     ref fb up upb dn dnb vdd 0  pfd_bhv
Xpump    up upb dn dnb trim3 trim2 trim1 trim0 cp_en ipump vctrl vdd 0  charge_pump_bhv
Xota     vref vctrl ota_en iota vdd 0  ota_resistor_bhv
Cripple  vctrl  0  {40f * cap_scale}
Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias_bhv
Xdac     dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+        dac_en idac isum vdd 0  integral_dac_bhv
Xring    outp outn band2 band1 band0 stby pbias nbias vdd 0  ring_bhv
Xdiv     outp ratio4 ratio3 ratio2 ratio1 ratio0 div_rst fb vdd 0  divider_bhv
Xsampler ref fb early vdd 0  sampler_bhv
Xout     outp out_en clk_out vdd 0  out_buffer_bhv
Cfb      fb       0  1f
Croot    clk_out  0  20f

* -----------------------------------------------------------------------------
* Accumulator controls
* -----------------------------------------------------------------------------
* The preset is loaded at the second ref edge, and integration starts with
* the decision taken at the first fb edge, as the pump does.
Vrstn    rst_n   0  PWL(0 0 1n 0 1.01n {vdd})
Vload    load    0  PWL(0 {vdd} 6n {vdd} 6.01n 0)
Vrun     run     0  PWL(0 0 {twake + 5n} 0 {twake + 5n + 10p} {vdd})
Vladder  ladder  0  {vdd}
Vpreset11 preset11  0  {vdd * (floor(preset / 2048) - 2 * floor(preset / 4096))}
Vpreset10 preset10  0  {vdd * (floor(preset / 1024) - 2 * floor(preset / 2048))}
Vpreset9  preset9   0  {vdd * (floor(preset / 512) - 2 * floor(preset / 1024))}
Vpreset8  preset8   0  {vdd * (floor(preset / 256) - 2 * floor(preset / 512))}
Vpreset7  preset7   0  {vdd * (floor(preset / 128) - 2 * floor(preset / 256))}
Vpreset6  preset6   0  {vdd * (floor(preset / 64) - 2 * floor(preset / 128))}
Vpreset5  preset5   0  {vdd * (floor(preset / 32) - 2 * floor(preset / 64))}
Vpreset4  preset4   0  {vdd * (floor(preset / 16) - 2 * floor(preset / 32))}
Vpreset3  preset3   0  {vdd * (floor(preset / 8) - 2 * floor(preset / 16))}
Vpreset2  preset2   0  {vdd * (floor(preset / 4) - 2 * floor(preset / 8))}
Vpreset1  preset1   0  {vdd * (floor(preset / 2) - 2 * floor(preset / 4))}
Vpreset0  preset0   0  {vdd * (floor(preset / 1) - 2 * floor(preset / 2))}
Vgear2   gear_in2  0  0
Vgear1   gear_in1  0  {vdd}
Vgear0   gear_in0  0  0

* faster is tied low, as in the transistor loop bench
Vfaster  faster    0  0

* -----------------------------------------------------------------------------
* Accumulator RTL
* -----------------------------------------------------------------------------
* Every bridge and the cosim model carry explicit delays, because the XSPICE
* default is 1 ns. Icarus runs on whole picoseconds and can stamp an output
* up to 1 ps before the SPICE time of the input, so the cosim delay is 1.5 ps
* to keep every output after its cause.
Atodig   [ref early rst_n run ladder load
+         preset11 preset10 preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0
+         gear_in2 gear_in1 gear_in0 faster]
+        [ref_d early_d rst_n_d run_d ladder_d load_d
+         preset_d11 preset_d10 preset_d9 preset_d8 preset_d7 preset_d6 preset_d5 preset_d4 preset_d3 preset_d2 preset_d1 preset_d0
+         gear_in_d2 gear_in_d1 gear_in_d0 faster_d]  todigital
Aaccum   [ref_d rst_n_d early_d run_d ladder_d load_d
+         preset_d11 preset_d10 preset_d9 preset_d8 preset_d7 preset_d6 preset_d5 preset_d4 preset_d3 preset_d2 preset_d1 preset_d0
+         gear_in_d2 gear_in_d1 gear_in_d0 faster_d]
+        [dac_d11 dac_d10 dac_d9 dac_d8 dac_d7 dac_d6 dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0
+         gear_d2 gear_d1 gear_d0 rail_d]  accumulator_rtl

* The code is inverted here and again by the kit inverters, which give the DAC
* inputs real edges.
Atoana   [~dac_d11 ~dac_d10 ~dac_d9 ~dac_d8 ~dac_d7 ~dac_d6 ~dac_d5 ~dac_d4 ~dac_d3 ~dac_d2 ~dac_d1 ~dac_d0
+         gear_d2 gear_d1 gear_d0 rail_d]
+        [dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+         gear2 gear1 gear0 rail]  toanalog

Xcode11  0 vdd dac_n11 dac11 INVx1_ASAP7_75t_R
Xcode10  0 vdd dac_n10 dac10 INVx1_ASAP7_75t_R
Xcode9   0 vdd dac_n9  dac9  INVx1_ASAP7_75t_R
Xcode8   0 vdd dac_n8  dac8  INVx1_ASAP7_75t_R
Xcode7   0 vdd dac_n7  dac7  INVx1_ASAP7_75t_R
Xcode6   0 vdd dac_n6  dac6  INVx1_ASAP7_75t_R
Xcode5   0 vdd dac_n5  dac5  INVx1_ASAP7_75t_R
Xcode4   0 vdd dac_n4  dac4  INVx1_ASAP7_75t_R
Xcode3   0 vdd dac_n3  dac3  INVx1_ASAP7_75t_R
Xcode2   0 vdd dac_n2  dac2  INVx1_ASAP7_75t_R
Xcode1   0 vdd dac_n1  dac1  INVx1_ASAP7_75t_R
Xcode0   0 vdd dac_n0  dac0  INVx1_ASAP7_75t_R

.model todigital        adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1e-12 fall_delay = 1e-12)
.model toanalog         dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 10e-12 t_fall = 10e-12)
.model accumulator_rtl  d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/rtl/accumulator.vvp"] delay = 1.5e-12)

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* Skew is fb minus ref at one ref edge. The fb window opens half a period
* ahead of the nominal edge, so either sign is caught.

* settling
.meas tran ref_before  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kstep) * period - 1n}
.meas tran fb_before   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kstep) * period - 2n}
.meas tran ref_after1  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kstep + 1) * period - 1n}
.meas tran fb_after1   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kstep + 1) * period - 2n}
.meas tran ref_after5  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kstep + 5) * period - 1n}
.meas tran fb_after5   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kstep + 5) * period - 2n}
.meas tran ref_after10  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kstep + 10) * period - 1n}
.meas tran fb_after10   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kstep + 10) * period - 2n}
.meas tran ref_after20  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kstep + 20) * period - 1n}
.meas tran fb_after20   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kstep + 20) * period - 2n}
.meas tran ref_after40  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kstep + 40) * period - 1n}
.meas tran fb_after40   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kstep + 40) * period - 2n}
.meas tran skew_before_ps  param='(fb_before - ref_before) * 1e12'
.meas tran skew_after1_ps  param='(fb_after1 - ref_after1) * 1e12'
.meas tran skew_after5_ps  param='(fb_after5 - ref_after5) * 1e12'
.meas tran skew_after10_ps  param='(fb_after10 - ref_after10) * 1e12'
.meas tran skew_after20_ps  param='(fb_after20 - ref_after20) * 1e12'
.meas tran skew_after40_ps  param='(fb_after40 - ref_after40) * 1e12'

* last 20 reference cycles
.meas tran ref_last0  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 0) * period - 1n}
.meas tran fb_last0   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 0) * period - 2n}
.meas tran ref_last1  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 1) * period - 1n}
.meas tran fb_last1   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 1) * period - 2n}
.meas tran ref_last2  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 2) * period - 1n}
.meas tran fb_last2   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 2) * period - 2n}
.meas tran ref_last3  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 3) * period - 1n}
.meas tran fb_last3   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 3) * period - 2n}
.meas tran ref_last4  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 4) * period - 1n}
.meas tran fb_last4   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 4) * period - 2n}
.meas tran ref_last5  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 5) * period - 1n}
.meas tran fb_last5   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 5) * period - 2n}
.meas tran ref_last6  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 6) * period - 1n}
.meas tran fb_last6   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 6) * period - 2n}
.meas tran ref_last7  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 7) * period - 1n}
.meas tran fb_last7   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 7) * period - 2n}
.meas tran ref_last8  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 8) * period - 1n}
.meas tran fb_last8   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 8) * period - 2n}
.meas tran ref_last9  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 9) * period - 1n}
.meas tran fb_last9   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 9) * period - 2n}
.meas tran ref_last10  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 10) * period - 1n}
.meas tran fb_last10   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 10) * period - 2n}
.meas tran ref_last11  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 11) * period - 1n}
.meas tran fb_last11   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 11) * period - 2n}
.meas tran ref_last12  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 12) * period - 1n}
.meas tran fb_last12   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 12) * period - 2n}
.meas tran ref_last13  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 13) * period - 1n}
.meas tran fb_last13   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 13) * period - 2n}
.meas tran ref_last14  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 14) * period - 1n}
.meas tran fb_last14   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 14) * period - 2n}
.meas tran ref_last15  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 15) * period - 1n}
.meas tran fb_last15   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 15) * period - 2n}
.meas tran ref_last16  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 16) * period - 1n}
.meas tran fb_last16   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 16) * period - 2n}
.meas tran ref_last17  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 17) * period - 1n}
.meas tran fb_last17   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 17) * period - 2n}
.meas tran ref_last18  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 18) * period - 1n}
.meas tran fb_last18   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 18) * period - 2n}
.meas tran ref_last19  WHEN v(ref)={vdd/2} RISE=1 TD={tdelay + (kmax - 19) * period - 1n}
.meas tran fb_last19   WHEN v(fb)={vdd/2}  RISE=1 TD={tdelay + (kmax - 19) * period - 2n}
.meas tran phase_error_ps  param='(fb_last0 - ref_last0 + fb_last1 - ref_last1 + fb_last2 - ref_last2 + fb_last3 - ref_last3 + fb_last4 - ref_last4 + fb_last5 - ref_last5 + fb_last6 - ref_last6 + fb_last7 - ref_last7 + fb_last8 - ref_last8 + fb_last9 - ref_last9 + fb_last10 - ref_last10 + fb_last11 - ref_last11 + fb_last12 - ref_last12 + fb_last13 - ref_last13 + fb_last14 - ref_last14 + fb_last15 - ref_last15 + fb_last16 - ref_last16 + fb_last17 - ref_last17 + fb_last18 - ref_last18 + fb_last19 - ref_last19) / 20 * 1e12'

* code travel and gear at the end
.meas tran code_end  FIND par('(2048 * v(dac11) + 1024 * v(dac10) + 512 * v(dac9) + 256 * v(dac8)
+ + 128 * v(dac7) + 64 * v(dac6) + 32 * v(dac5) + 16 * v(dac4) + 8 * v(dac3) + 4 * v(dac2)
+ + 2 * v(dac1) + v(dac0)) / vdd') AT={tstop - 5p}
.meas tran code_travel  param='code_end - preset'
.meas tran gear_end  FIND par('(4 * v(gear2) + 2 * v(gear1) + v(gear0)) / vdd') AT={tstop - 5p}
.meas tran vctrl_mv_end  FIND par('(v(vctrl) - v(vref)) * 1000') AT={tstop - 5p}

.save v(ref) v(fb) v(vctrl) v(vref) v(up) v(dn) v(early) v(outp)
+ v(dac11) v(dac10) v(dac9) v(dac8) v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
+ v(gear2) v(gear1) v(gear0) v(rail)

.options method=trap
.tran 10p {tstop} 0 1p
.end
