charge pump currents and up/down match

* =============================================================================
* charge_pump.sp    pump current at three trims and up/down match
* =============================================================================
.param wire_cap=0.15e-15 res_scale=1.0 cap_scale=1.0
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and logic levels
* -----------------------------------------------------------------------------
Vsup   vdd    0      {vdd}
Vlo    src_lo 0      0
Vhi    src_hi 0      {vdd}
Xdhi   0 vdd  src_lo hi    INVx2_ASAP7_75t_R
Xdlo   0 vdd  src_hi lo    INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Bias stand-ins
* -----------------------------------------------------------------------------
* Ideal stand-ins for the bias block: ipump (1 uA) into each pump and vref at vdd/2.
Ibu0   vdd    ibu0   1u
Ibu8   vdd    ibu8   1u
Ibu15  vdd    ibu15  1u
Ibd0   vdd    ibd0   1u
Ibd8   vdd    ibd8   1u
Ibd15  vdd    ibd15  1u
Vout   vo     0      {vdd/2}

* -----------------------------------------------------------------------------
* Pumps held up or down
* -----------------------------------------------------------------------------
* Each output is held at vo through its own zero-volt ammeter.
Xu0    hi lo lo hi  lo lo lo lo  hi ibu0  ou0  vdd 0  charge_pump
Xu8    hi lo lo hi  hi lo lo lo  hi ibu8  ou8  vdd 0  charge_pump
Xu15   hi lo lo hi  hi hi hi hi  hi ibu15 ou15 vdd 0  charge_pump
Xd0    lo hi hi lo  lo lo lo lo  hi ibd0  od0  vdd 0  charge_pump
Xd8    lo hi hi lo  hi lo lo lo  hi ibd8  od8  vdd 0  charge_pump
Xd15   lo hi hi lo  hi hi hi hi  hi ibd15 od15 vdd 0  charge_pump
Vmu0   ou0    vo     0
Vmu8   ou8    vo     0
Vmu15  ou15   vo     0
Vmd0   vo     od0    0
Vmd8   vo     od8    0
Vmd15  vo     od15   0

* -----------------------------------------------------------------------------
* Sweep of the output
* -----------------------------------------------------------------------------
.dc Vout 0.2 0.5 0.01

.meas dc iup_0   find i(vmu0)  when v(vo)={vdd/2}
.meas dc iup_8   find i(vmu8)  when v(vo)={vdd/2}
.meas dc iup_15  find i(vmu15) when v(vo)={vdd/2}
.meas dc idn_0   find i(vmd0)  when v(vo)={vdd/2}
.meas dc idn_8   find i(vmd8)  when v(vo)={vdd/2}
.meas dc idn_15  find i(vmd15) when v(vo)={vdd/2}
.meas dc iup_ua  param='iup_8*1e6'
.meas dc idn_ua  param='idn_8*1e6'
.meas dc iup0_ua   param='iup_0*1e6'
.meas dc idn0_ua   param='idn_0*1e6'
.meas dc iup15_ua  param='iup_15*1e6'
.meas dc idn15_ua  param='idn_15*1e6'

* match at trim 8 over 0.25 to 0.45 V
.meas dc iu_a find i(vmu8) at=0.25
.meas dc iu_b find i(vmu8) at=0.30
.meas dc iu_c find i(vmu8) at=0.35
.meas dc iu_d find i(vmu8) at=0.40
.meas dc iu_e find i(vmu8) at=0.45
.meas dc id_a find i(vmd8) at=0.25
.meas dc id_b find i(vmd8) at=0.30
.meas dc id_c find i(vmd8) at=0.35
.meas dc id_d find i(vmd8) at=0.40
.meas dc id_e find i(vmd8) at=0.45
.meas dc mis_a param='200*abs(iu_a-id_a)/(iu_a+id_a)'
.meas dc mis_b param='200*abs(iu_b-id_b)/(iu_b+id_b)'
.meas dc mis_c param='200*abs(iu_c-id_c)/(iu_c+id_c)'
.meas dc mis_d param='200*abs(iu_d-id_d)/(iu_d+id_d)'
.meas dc mis_e param='200*abs(iu_e-id_e)/(iu_e+id_e)'
.meas dc mismatch_pct param='max(max(max(mis_a,mis_b),max(mis_c,mis_d)),mis_e)'

.end
