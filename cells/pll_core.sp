* =============================================================================
* pll_core.sp    analog top of the gorelock tile PLL
* =============================================================================
.subckt pll_core ref clk_out fb early band2 band1 band0
+ dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim3 trim2 trim1 trim0 ratio4 ratio3 ratio2 ratio1 ratio0
+ cp_en stby div_rst out_en vdd vss

* references
Xbias    stby vref ipump idac iband iota iv2i vdd vss  bias
Xawake   vss vdd stby awake  INVx1_ASAP7_75t_R

* proportional path
* The OTA resistor runs in standby too, so vctrl stays at vref through R as
* in lock. Disabled, it let pump and OTA leakage drift vctrl by up to
* 140 mV/us at ss.
Xpfd     ref fb div_rst up upb dn dnb vdd vss  pfd
Xpump    up upb dn dnb trim3 trim2 trim1 trim0 cp_en ipump vctrl vdd vss  charge_pump
Xota     vref vctrl vdd iota vdd vss  ota_resistor

* integral path
Xsampler ref fb early vdd vss  sampler
Xdac     dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 awake idac isum vdd vss  integral_dac

* oscillator
Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd vss  ring_bias
Xring    outp outn band2 band1 band0 stby pbias nbias vdd vss  ring

* feedback and output
Xdiv     outp ratio4 ratio3 ratio2 ratio1 ratio0 div_rst fb vdd vss  divider
Xbuf     outn out_en clk_out vdd vss  out_buffer

* wire loads
Cw1      awake  vss    {wire_cap}
Cw2      ref    vss    {wire_cap}
.ends pll_core
