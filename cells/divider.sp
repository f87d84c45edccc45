* =============================================================================
* divider.sp    feedback divider, ratio 10 to 20
* =============================================================================
.subckt divider clk ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vdd vss

* -----------------------------------------------------------------------------
* Extension, clock buffer, reset and fb retiming
* -----------------------------------------------------------------------------
Xext  clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mod0 mod3 ck p3 p2 p1 p0 modin2 rstb fb vdd vss  div_ext

* -----------------------------------------------------------------------------
* 2/3 chain, first cell at the input rate
* -----------------------------------------------------------------------------
Xc0   ck    p0  mod1    rstb  mod0  out0  vdd vss  div23
Xc1   out0  p1  mod2    rstb  mod1  out1  vdd vss  div23
Xc2   out1  p2  modin2  rstb  mod2  out2  vdd vss  div23
Xc3   out2  p3  vdd     rstb  mod3  out3  vdd vss  div23
.ends
