ota resistor impedance, linear range, noise, tracking and pump pulse area

* =============================================================================
* ota_resistor.sp    loop resistor with its bias and pump
* =============================================================================
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and logic levels
* -----------------------------------------------------------------------------
Vsup   vdd    0      {vdd}
Vdut   vddut  0      {vdd}
Vhalf  vhalf  0      {vdd/2}
Vlo    src_lo 0      0
Vhi    src_hi 0      {vdd}
Xdhi   0 vdd  src_lo hi    INVx2_ASAP7_75t_R
Xdlo   0 vdd  src_hi lo    INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
* The band output ends in a diode like its consumer's own, and idac feeds a
* disabled copy of the OTA. iv2i feeds a unit device at the constant-gm
* density, and two copies of it with the gate moved by +-1 mV give gm at a
* drain of vdd/2.
Xbias  lo vref ipump idac iband iota iv2i vdd 0  bias
Nband  iband  iband  0  0  nmos_lvt  l=40n nfin=4
Nunit  iv2i   iv2i   0  0  nmos_lvt  l=60n nfin=2
Vgp    gp     iv2i   dc  1m
Vgm    gm     iv2i   dc -1m
Nprbp  dp     gp     0  0  nmos_lvt  l=60n nfin=2
Nprbm  dm     gm     0  0  nmos_lvt  l=60n nfin=2
Vdp    vhalf  dp     0
Vdm    vhalf  dm     0

* -----------------------------------------------------------------------------
* Pump at trim 15 and its drivers
* -----------------------------------------------------------------------------
* One 100 ps up pulse at 3 ns and one 100 ps down pulse at 23 ns, each from
* a pair of kit inverters. Vq carries the pump current into the resistor.
Vus    usrc   0      pulse({vdd} 0 3n  20p 20p 90p 100n)
Vusb   usrcb  0      pulse(0 {vdd} 3n  20p 20p 90p 100n)
Vds    dsrc   0      pulse({vdd} 0 23n 20p 20p 90p 100n)
Vdsb   dsrcb  0      pulse(0 {vdd} 23n 20p 20p 90p 100n)
Xup    0 vdd  usrc   up    INVx2_ASAP7_75t_R
Xupb   0 vdd  usrcb  upb   INVx2_ASAP7_75t_R
Xdn    0 vdd  dsrc   dn    INVx2_ASAP7_75t_R
Xdnb   0 vdd  dsrcb  dnb   INVx2_ASAP7_75t_R
Xpump  up upb dn dnb  hi hi hi hi  hi ipump pout  vdd 0  charge_pump
Vq     pout   out    0

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
* The test current flows into out, so R = dV(out)/dI.
Xdut   vref out hi iota vddut 0  ota_resistor
Itest  0      out    dc 0 ac 1

* disabled copy, its output held at vdd/2
Vdoff  vddoff 0      {vdd}
Xoff   vref vhalf lo idac vddoff 0  ota_resistor

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Operating point and tracking
* -----------------------------------------------------------------------------
op
let vout_offset_mv = (v(out) - v(vref))*1e3
let iq_ua          = -i(vdut)*1e6
let gm_unit_us     = (i(vdp) - i(vdm))/2e-3*1e6
let iq_off_na      = -i(vdoff)*1e9
echo "vout_offset_mv = $&vout_offset_mv"
echo "iq_ua = $&iq_ua"
echo "iq_off_na = $&iq_off_na"
set gm_unit = "$&gm_unit_us"
echo "gm_unit_us = $&gm_unit_us"

* -----------------------------------------------------------------------------
* DC resistance and linear range
* -----------------------------------------------------------------------------
* r60 figures are the slope resistance with out 60 mV above and below vref,
* where a 2.3 fC pulse on the ripple capacitor peaks. isink_ua and isource_ua
* are the currents that hold out at vref +- 0.1 V.
dc Itest -5u 5u 0.05u
let vo   = v(out) - v(vref)
let rinc = deriv(v(out))
meas dc vm1   find vo at=-0.5u
meas dc vp1   find vo at=0.5u
meas dc r60u  find rinc when vo=0.06
meas dc r60d  find rinc when vo=-0.06
meas dc ihigh find i-sweep when vo=0.1
meas dc ilow  find i-sweep when vo=-0.1
let r_kohm      = (vp1 - vm1)/1e-6/1e3
let r60_up_pct  = 100*(r60u/1e3/r_kohm - 1)
let r60_dn_pct  = 100*(r60d/1e3/r_kohm - 1)
let isink_ua    = ihigh*1e6
let isource_ua  = -ilow*1e6
let r_gm_unit   = r_kohm*$gm_unit*1e-3
set r_kohm = "$&r_kohm"
echo "r_kohm = $&r_kohm"
echo "r60_up_pct = $&r60_up_pct"
echo "r60_dn_pct = $&r60_dn_pct"
echo "isink_ua = $&isink_ua"
echo "isource_ua = $&isource_ua"
echo "r_gm_unit = $&r_gm_unit"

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

* -----------------------------------------------------------------------------
* Output noise at 1 MHz
* -----------------------------------------------------------------------------
* Taken between out and vref, since the ring bias compares the two and the
* vref divider noise is common to both.
noise v(out,vref) Itest dec 1 1meg 1meg
setplot noise1
let noise_nv = onoise_spectrum*1e9
echo "noise_nv = $&noise_nv"

* -----------------------------------------------------------------------------
* Pump pulse area
* -----------------------------------------------------------------------------
* Both the level of out - vref and the pump's idle current before the first
* pulse are taken off, and each window spans ten time constants of R and
* the ripple capacitor.
tran 1p 43n 0 2p
let vo = v(out) - v(vref)
meas tran vbase avg vo from=2n to=2.9n
meas tran ibase avg i(vq) from=2n to=2.9n
let vx = vo - vbase
let ix = i(vq) - ibase
meas tran area_up integ vx from=2.9n  to=22.9n
meas tran q_up    integ ix from=2.9n  to=22.9n
meas tran area_dn integ vx from=22.9n to=42.9n
meas tran q_dn    integ ix from=22.9n to=42.9n
let q_up_fc          = q_up*1e15
let q_dn_fc          = -q_dn*1e15
if q_up_fc < 1 or q_dn_fc < 1
  echo "ota bench: a pump pulse delivered under 1 fC"
  quit 1
end
let area_up_err_pct  = 100*(area_up/(q_up*$r_kohm*1e3) - 1)
let area_dn_err_pct  = 100*(area_dn/(q_dn*$r_kohm*1e3) - 1)
let pulse_err_pct    = abs(area_up_err_pct)
if abs(area_dn_err_pct) > pulse_err_pct
  let pulse_err_pct  = abs(area_dn_err_pct)
end
let pulse_match_pct  = 200*abs(q_up_fc - q_dn_fc)/(q_up_fc + q_dn_fc)
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "area_up_err_pct = $&area_up_err_pct"
echo "area_dn_err_pct = $&area_dn_err_pct"
echo "pulse_err_pct = $&pulse_err_pct"
echo "pulse_match_pct = $&pulse_match_pct"
.endc

.end
