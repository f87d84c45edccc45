ota resistor impedance, offset and supply current

* =============================================================================
* ota_resistor.sp    active loop resistor, DC and AC impedance
* =============================================================================
.param wire_cap=0.15e-15 res_scale=1.0 cap_scale=1.0
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------
Vsup   vdd    0      {vdd}
Vdut   vddut  0      {vdd}
Ven    en_src 0      0
Xden   0 vdd  en_src en    INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Bias stand-ins
* -----------------------------------------------------------------------------
* Ideal stand-ins for the bias block: iota (1 uA) and vref at vdd/2.
Iota   vdd    iota   1u
Vref   vref   0      {vdd/2}

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
* The test current flows into out, so R = dV(out)/dI.
Xdut   vref out en iota vddut 0  ota_resistor
Itest  0      out    dc 0 ac 1

* -----------------------------------------------------------------------------
* Output held at the range ends
* -----------------------------------------------------------------------------
Iotah  vdd    iotah  1u
Iotal  vdd    iotal  1u
Xhigh  vref outh en iotah vdd 0  ota_resistor
Xlow   vref outl en iotal vdd 0  ota_resistor
Vhigh  outh   0      {vdd/2+0.1}
Vlow   outl   0      {vdd/2-0.1}

.control

* -----------------------------------------------------------------------------
* DC resistance, offset and range
* -----------------------------------------------------------------------------
* The OTA carries at most its tail current (about 1.6 uA), so at +-8 uA the
* ideal test source drives out past the rails. r_linear_pct then reports the
* saturation, and isink_ua and isource_ua give the limit at vref +- 0.1 V.
dc Itest -8u 8u 0.25u
meas dc vm8   find v(out) at=-8u
meas dc vm1   find v(out) at=-1u
meas dc v0    find v(out) at=0
meas dc vp1   find v(out) at=1u
meas dc vp8   find v(out) at=8u
meas dc idd   find i(vdut) at=0
meas dc ihigh find i(vhigh) at=0
meas dc ilow  find i(vlow) at=0

let r_kohm         = (vp1 - vm1)/2e-6/1e3
let r8_kohm        = (vp8 - vm8)/16e-6/1e3
let r_linear_pct   = 100*(r8_kohm - r_kohm)/r_kohm
let vout_offset_mv = (v0 - v(vref)[0])*1e3
let iq_ua          = -idd*1e6
let isink_ua       = -ihigh*1e6
let isource_ua     = ilow*1e6
echo "r_kohm = $&r_kohm"
echo "r_linear_pct = $&r_linear_pct"
echo "vout_offset_mv = $&vout_offset_mv"
echo "iq_ua = $&iq_ua"
echo "isink_ua = $&isink_ua"
echo "isource_ua = $&isource_ua"

* -----------------------------------------------------------------------------
* Impedance against frequency
* -----------------------------------------------------------------------------
* The ripple capacitor is inside the cell, so it sets the 10 % point. The
* reference is the small-signal impedance at 100 kHz.
ac dec 50 100k 10g
let r_ac_kohm = vm(out)[0]/1e3
let zlimit    = 0.9*vm(out)[0]
meas ac zfreq when vm(out)=$&zlimit fall=1
let zfreq_mhz = zfreq/1e6
echo "r_ac_kohm = $&r_ac_kohm"
echo "zfreq_mhz = $&zfreq_mhz"
.endc

.end
