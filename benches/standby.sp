gorelock standby draw of the analog blocks
* =============================================================================
* standby.sp    standby draw with the ring stopped and its bias kept
* =============================================================================
.include ../cells/ring.sp
.include ../cells/divider.sp
.include ../cells/pll_core.sp

.param wire_cap=0.15f res_scale=1 cap_scale=1
.param active=0

* supplies
Vdd   vdd  0  {vdd}
Vlog  vlog 0  {vdd}

* reference clock through a real driver
Vref  refsrc 0  pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Xrefd vss_log vlog refsrc refb  INVx2_ASAP7_75t_R
Xrefe vss_log vlog refb   ref   INVx2_ASAP7_75t_R
Vgnd  vss_log 0 0

* codes and controls, standby unless active
Vstby stby   0  {vdd*(1-active)}
Vcpen cp_en  0  0
Vdrst div_rst 0 {vdd*(1-active)}
Voen  out_en 0  0
Vb2   band2  0  {vdd}
Vb1   band1  0  0
Vb0   band0  0  {vdd}
Vd11  dac11  0  {vdd}
Vd10  dac10  0  0
Vd9   dac9   0  0
Vd8   dac8   0  0
Vd7   dac7   0  0
Vd6   dac6   0  0
Vd5   dac5   0  0
Vd4   dac4   0  0
Vd3   dac3   0  0
Vd2   dac2   0  0
Vd1   dac1   0  0
Vd0   dac0   0  0
Vt3   trim3  0  {vdd}
Vt2   trim2  0  0
Vt1   trim1  0  0
Vt0   trim0  0  0
Vr4   ratio4 0  {vdd}
Vr3   ratio3 0  0
Vr2   ratio2 0  {vdd}
Vr1   ratio1 0  0
Vr0   ratio0 0  0

* analog core and its loads
Xcore ref clk_out fb early band2 band1 band0
+ dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim3 trim2 trim1 trim0 ratio4 ratio3 ratio2 ratio1 ratio0
+ cp_en stby div_rst out_en vdd 0  pll_core
Cload clk_out 0 20f
Xfbl  vss_log vlog fb    fbl    INVx1_ASAP7_75t_R
Xerl  vss_log vlog early earlyl INVx1_ASAP7_75t_R
Cfbl  fbl    0 0.5f
Cerl  earlyl 0 0.5f

.options method=trap
.tran 1p 20n

.meas tran ivdd      avg i(Vdd) from=10n to=20n
.meas tran power_uw  param='-ivdd*vdd*1e6'
.meas tran pbias_v   avg v(xcore.pbias) from=10n to=20n
.meas tran nbias_v   avg v(xcore.nbias) from=10n to=20n
.meas tran vctrl_v   avg v(xcore.vctrl) from=10n to=20n
.meas tran ring_pp_v pp  v(xcore.outp)  from=10n to=20n

.end
