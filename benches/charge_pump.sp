charge pump currents and up/down match over the vctrl range

* =============================================================================
* charge_pump.sp    pump current at three trims and up/down match
* =============================================================================
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and control pins
* -----------------------------------------------------------------------------
* Every pin is driven by a kit inverter from a source that the control block
* sets to the opposite level. At the operating point the pump is idle at
* trim 0.
Vsup   vdd    0      {vdd}
Vhalf  vhalf  0      {vdd/2}
Vlo    src_lo 0      {vdd}
Vhi    src_hi 0      0
Vup    s_up   0      {vdd}
Vupb   s_upb  0      0
Vdn    s_dn   0      {vdd}
Vdnb   s_dnb  0      0
Vt3    s_t3   0      {vdd}
Vt2    s_t2   0      {vdd}
Vt1    s_t1   0      {vdd}
Vt0    s_t0   0      {vdd}
Xlo    0 vdd  src_lo lo    INVx2_ASAP7_75t_R
Xhi    0 vdd  src_hi hi    INVx2_ASAP7_75t_R
Xup    0 vdd  s_up   up    INVx2_ASAP7_75t_R
Xupb   0 vdd  s_upb  upb   INVx2_ASAP7_75t_R
Xdn    0 vdd  s_dn   dn    INVx2_ASAP7_75t_R
Xdnb   0 vdd  s_dnb  dnb   INVx2_ASAP7_75t_R
Xt3    0 vdd  s_t3   trim3 INVx2_ASAP7_75t_R
Xt2    0 vdd  s_t2   trim2 INVx2_ASAP7_75t_R
Xt1    0 vdd  s_t1   trim1 INVx2_ASAP7_75t_R
Xt0    0 vdd  s_t0   trim0 INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
* Vref carries the reference current into the pump. The DAC and band outputs
* end in diodes like their consumers' own.
Xbias  lo vref ipump idac iband iota iv2i vdd 0  bias
Nidac  idac   idac   0  0  nmos_lvt  l=40n nfin=2
Nband  iband  iband  0  0  nmos_lvt  l=40n nfin=4
Nv2i   iv2i   iv2i   0  0  nmos_lvt  l=60n nfin=2
Viref  ipump  pbias  0

* -----------------------------------------------------------------------------
* Pump and loop resistor
* -----------------------------------------------------------------------------
* out is held by Vout, and Vp carries only the pump current.
Xpump  up upb dn dnb  trim3 trim2 trim1 trim0  hi pbias pout  vdd 0  charge_pump
Vp     pout   out    0
Xota   vref out hi iota vdd 0  ota_resistor
Vout   out    0      {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* -----------------------------------------------------------------------------
* Sweep range and levels
* -----------------------------------------------------------------------------
op
let level = v(vdd)
let low   = v(vhalf) - 0.1
let high  = v(vhalf) + 0.1
set level = "$&level"
set low   = "$&low"
set high  = "$&high"

* -----------------------------------------------------------------------------
* Up and down sweeps at trims 0, 8 and 15
* -----------------------------------------------------------------------------
foreach trim 0 8 15
  if $trim = 0
    alter vt3 dc = $level
    alter vt2 dc = $level
    alter vt1 dc = $level
    alter vt0 dc = $level
  end
  if $trim = 8
    alter vt3 dc = 0
  end
  if $trim = 15
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
  end

  alter vup  dc = 0
  alter vupb dc = $level
  alter vdn  dc = $level
  alter vdnb dc = 0
  dc Vout $low $high 0.005
  wrdata pump_up_{$trim}.dat i(vp) i(viref)

  alter vup  dc = $level
  alter vupb dc = 0
  alter vdn  dc = 0
  alter vdnb dc = $level
  dc Vout $low $high 0.005
  wrdata pump_dn_{$trim}.dat i(vp) i(viref)
end
.endc

.end
