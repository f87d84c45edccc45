pfd reset pulse and net up width around zero phase error

* =============================================================================
* pfd.sp    PFD overlap and dead zone into pump loads
* =============================================================================
.param tper=4n tedge=1n
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and static logic
* -----------------------------------------------------------------------------
Vsup   vdd    0      {vdd}
Vlo    src_lo 0      0
Vhi    src_hi 0      {vdd}
Xdhi   0 vdd  src_lo hi    INVx2_ASAP7_75t_R
Xdlo   0 vdd  src_hi lo    INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Bias stand-ins
* -----------------------------------------------------------------------------
* Ideal stand-ins for the bias block: ipump (1 uA) into each pump, and vctrl
* held at vref for each pump by its own source, which also counts the charge.
Ib1    vdd    ib1    1u
Ib2    vdd    ib2    1u
Ib3    vdd    ib3    1u
Ib4    vdd    ib4    1u
Ib5    vdd    ib5    1u
Vctl1  vctl1  0      {vdd/2}
Vctl2  vctl2  0      {vdd/2}
Vctl3  vctl3  0      {vdd/2}
Vctl4  vctl4  0      {vdd/2}
Vctl5  vctl5  0      {vdd/2}

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* The sources are inverted so that the kit inverters deliver rising edges at
* tedge, and fb at tedge plus the phase error (positive: fb lags, up wins).
Vrs    rsrc   0      pulse({vdd} 0 {tedge}      20p 20p {tper/2-20p} {tper})
Vfs1   fsrc1  0      pulse({vdd} 0 {tedge-10p}  20p 20p {tper/2-20p} {tper})
Vfs2   fsrc2  0      pulse({vdd} 0 {tedge-2p}   20p 20p {tper/2-20p} {tper})
Vfs3   fsrc3  0      pulse({vdd} 0 {tedge}      20p 20p {tper/2-20p} {tper})
Vfs4   fsrc4  0      pulse({vdd} 0 {tedge+2p}   20p 20p {tper/2-20p} {tper})
Vfs5   fsrc5  0      pulse({vdd} 0 {tedge+10p}  20p 20p {tper/2-20p} {tper})
Xr1    0 vdd  rsrc   ref1  INVx2_ASAP7_75t_R
Xr2    0 vdd  rsrc   ref2  INVx2_ASAP7_75t_R
Xr3    0 vdd  rsrc   ref3  INVx2_ASAP7_75t_R
Xr4    0 vdd  rsrc   ref4  INVx2_ASAP7_75t_R
Xr5    0 vdd  rsrc   ref5  INVx2_ASAP7_75t_R
Xf1    0 vdd  fsrc1  fb1   INVx2_ASAP7_75t_R
Xf2    0 vdd  fsrc2  fb2   INVx2_ASAP7_75t_R
Xf3    0 vdd  fsrc3  fb3   INVx2_ASAP7_75t_R
Xf4    0 vdd  fsrc4  fb4   INVx2_ASAP7_75t_R
Xf5    0 vdd  fsrc5  fb5   INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Detectors loaded by pumps
* -----------------------------------------------------------------------------
Xp1    ref1 fb1 0 up1 upb1 dn1 dnb1  vdd 0  pfd
Xp2    ref2 fb2 0 up2 upb2 dn2 dnb2  vdd 0  pfd
Xp3    ref3 fb3 0 up3 upb3 dn3 dnb3  vdd 0  pfd
Xp4    ref4 fb4 0 up4 upb4 dn4 dnb4  vdd 0  pfd
Xp5    ref5 fb5 0 up5 upb5 dn5 dnb5  vdd 0  pfd
Xc1    up1 upb1 dn1 dnb1  hi lo lo lo  hi ib1 vctl1  vdd 0  charge_pump
Xc2    up2 upb2 dn2 dnb2  hi lo lo lo  hi ib2 vctl2  vdd 0  charge_pump
Xc3    up3 upb3 dn3 dnb3  hi lo lo lo  hi ib3 vctl3  vdd 0  charge_pump
Xc4    up4 upb4 dn4 dnb4  hi lo lo lo  hi ib4 vctl4  vdd 0  charge_pump
Xc5    up5 upb5 dn5 dnb5  hi lo lo lo  hi ib5 vctl5  vdd 0  charge_pump

* The run starts from the idle state with uic, because the dynamic flop nodes
* leave the operating point without a unique solution (it fails at ff). The
* first reference edge settles the rest of the circuit.
.ic v(xp1.xr)={vdd} v(xp1.yr)={vdd} v(xp1.xf)={vdd} v(xp1.yf)={vdd}
.ic v(xp2.xr)={vdd} v(xp2.yr)={vdd} v(xp2.xf)={vdd} v(xp2.yf)={vdd}
.ic v(xp3.xr)={vdd} v(xp3.yr)={vdd} v(xp3.xf)={vdd} v(xp3.yf)={vdd}
.ic v(xp4.xr)={vdd} v(xp4.yr)={vdd} v(xp4.xf)={vdd} v(xp4.yf)={vdd}
.ic v(xp5.xr)={vdd} v(xp5.yr)={vdd} v(xp5.xf)={vdd} v(xp5.yf)={vdd}

* -----------------------------------------------------------------------------
* Second reference cycle
* -----------------------------------------------------------------------------
.tran 0.5p {tedge+tper+1n} 0 0.5p uic

.meas tran wup1 trig v(up1) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(up1) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wdn1 trig v(dn1) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(dn1) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wup2 trig v(up2) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(up2) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wdn2 trig v(dn2) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(dn2) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wup3 trig v(up3) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(up3) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wdn3 trig v(dn3) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(dn3) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wup4 trig v(up4) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(up4) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wdn4 trig v(dn4) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(dn4) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wup5 trig v(up5) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(up5) val={vdd/2} fall=1 td={tedge+tper-200p}
.meas tran wdn5 trig v(dn5) val={vdd/2} rise=1 td={tedge+tper-200p} targ v(dn5) val={vdd/2} fall=1 td={tedge+tper-200p}

.meas tran reset_pulse_ps param='0.5*(wup3+wdn3)*1e12'
.meas tran upnet_m10_ps   param='(wup1-wdn1)*1e12'
.meas tran upnet_m2_ps    param='(wup2-wdn2)*1e12'
.meas tran upnet_0_ps     param='(wup3-wdn3)*1e12'
.meas tran upnet_p2_ps    param='(wup4-wdn4)*1e12'
.meas tran upnet_p10_ps   param='(wup5-wdn5)*1e12'

* net pump charge into vctrl over the cycle, positive up
.meas tran q1 integ i(vctl1) from={tedge+tper-200p} to={tedge+tper+1n}
.meas tran q2 integ i(vctl2) from={tedge+tper-200p} to={tedge+tper+1n}
.meas tran q3 integ i(vctl3) from={tedge+tper-200p} to={tedge+tper+1n}
.meas tran q4 integ i(vctl4) from={tedge+tper-200p} to={tedge+tper+1n}
.meas tran q5 integ i(vctl5) from={tedge+tper-200p} to={tedge+tper+1n}
.meas tran qnet_m10_fc param='q1*1e15'
.meas tran qnet_m2_fc  param='q2*1e15'
.meas tran qnet_0_fc   param='q3*1e15'
.meas tran qnet_p2_fc  param='q4*1e15'
.meas tran qnet_p10_fc param='q5*1e15'

.end
