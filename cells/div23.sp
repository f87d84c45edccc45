* =============================================================================
* div23.sp    TSPC divide-by-2/3 cell with modulus logic
* =============================================================================
.subckt div23 clk p modin rstb modout out vdd vss

* -----------------------------------------------------------------------------
* State flop, next qb = q + e.p
* -----------------------------------------------------------------------------
* stage 1, clocked nand3
* The clock device sits next to sa, so su cannot share its charge onto sa while the clock is high.
Nsp1  sa    clk   su    vdd  pmos_lvt  l=20n nfin=4    $ shared clock device of three parallel pull-ups
Nsp2  su    qb    vdd   vdd  pmos_lvt  l=20n nfin=3    $ sets the half-period recharge of sa
Nsp3  su    sb    vdd   vdd  pmos_lvt  l=20n nfin=2    $ swallow input, a full cycle to settle
Nsp4  su    rstb  vdd   vdd  pmos_lvt  l=20n nfin=1    $ static during reset
Nsn1  sa    qb    sn1   vss  nmos_lvt  l=20n nfin=4    $ three-high stack, late input on top
Nsn2  sn1   sb    sn2   vss  nmos_lvt  l=20n nfin=4    $ three-high stack
Nsn3  sn2   rstb  vss   vss  nmos_lvt  l=20n nfin=4    $ three-high stack

* stage 2, precharged
Nsp5  sx    clk   vdd   vdd  pmos_lvt  l=20n nfin=2    $ precharge only, half a period to do it
Nsn4  sx    sa    sn3   vss  nmos_lvt  l=20n nfin=4    $ sx must fall before qb dips at the clock edge
Nsn5  sn3   clk   vss   vss  nmos_lvt  l=20n nfin=4    $ as above

* stage 3, clocked output
Nsp6  qb    sx    vdd   vdd  pmos_lvt  l=20n nfin=4    $ drives the output inverter and stage 1
Nsn6  qb    clk   sn4   vss  nmos_lvt  l=20n nfin=3    $ kept below the stage 2 pull-down to limit the edge dip
Nsn7  sn4   sx    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nsp7  qb    rstb  vdd   vdd  pmos_lvt  l=20n nfin=2    $ must beat the qb keeper in reset

* Keepers make sx and qb static. The later cells see clock phases of several nanoseconds,
* over which a bare precharged node leaks away at 125 C.
Nsk1  sx    qb    vdd   vdd  pmos_lvt  l=40n nfin=1    $ weak, holds sx while qb is low
Nsk2  qb    q     vdd   vdd  pmos_lvt  l=40n nfin=1    $ weak feedback inverter on qb
Nsk3  qb    q     vss   vss  nmos_lvt  l=40n nfin=1    $ as above

* -----------------------------------------------------------------------------
* End-of-cycle flop, next eb = not (modin.q)
* -----------------------------------------------------------------------------
Nep1  ea    clk   eu    vdd  pmos_lvt  l=20n nfin=3    $ clock device next to ea against charge sharing
Nep2  eu    modin vdd   vdd  pmos_lvt  l=20n nfin=2    $ modin arrives two flop delays after the edge
Nep3  eu    q     vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nen1  ea    modin en1   vss  nmos_lvt  l=20n nfin=3    $ late input on top
Nen2  en1   q     vss   vss  nmos_lvt  l=20n nfin=3    $ two-high stack

Nep4  ex    clk   vdd   vdd  pmos_lvt  l=20n nfin=2    $ precharge only
Nen3  ex    ea    en2   vss  nmos_lvt  l=20n nfin=3    $ fast discharge against the output dip
Nen4  en2   clk   vss   vss  nmos_lvt  l=20n nfin=3    $ as above

Nep5  eb    ex    vdd   vdd  pmos_lvt  l=20n nfin=3    $ drives the modout inverter
Nen5  eb    clk   en3   vss  nmos_lvt  l=20n nfin=2    $ kept below the stage 2 pull-down
Nen6  en3   ex    vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nep6  eb    rstb  vdd   vdd  pmos_lvt  l=20n nfin=2    $ must beat the eb keeper in reset

* keepers
Nek1  ex    eb    vdd   vdd  pmos_lvt  l=40n nfin=1    $ weak, holds ex while eb is low
Nek2  eb    e     vdd   vdd  pmos_lvt  l=40n nfin=1    $ weak feedback inverter on eb
Nek3  eb    e     vss   vss  nmos_lvt  l=40n nfin=1    $ as above

* -----------------------------------------------------------------------------
* Outputs and swallow gate
* -----------------------------------------------------------------------------
* internal q
Nop1  q     qb    vdd   vdd  pmos_lvt  l=20n nfin=2    $ own e stage 1 and the keeper
Non1  q     qb    vss   vss  nmos_lvt  l=20n nfin=2    $ as above

* modout
Nmp1  e     eb    vdd   vdd  pmos_lvt  l=20n nfin=3    $ one previous-cell stage 1 plus the swallow gate
Nmn1  e     eb    vss   vss  nmos_lvt  l=20n nfin=3    $ as above

* swallow enable, sb = not (e.p)
Nwp1  sb    e     vdd   vdd  pmos_lvt  l=20n nfin=2    $ light load, a full cycle to settle
Nwp2  sb    p     vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nwn1  sb    e     wn1   vss  nmos_lvt  l=20n nfin=2    $ as above
Nwn2  wn1   p     vss   vss  nmos_lvt  l=20n nfin=2    $ static program bit

* outputs, separate inverters from qb and eb
Nbp1  out   qb    vdd   vdd  pmos_lvt  l=20n nfin=4    $ next cell clock kept off the internal q
Nbn1  out   qb    vss   vss  nmos_lvt  l=20n nfin=4    $ as above
Nbp2  modout eb   vdd   vdd  pmos_lvt  l=20n nfin=2    $ previous cell stage 1 only
Nbn2  modout eb   vss   vss  nmos_lvt  l=20n nfin=2    $ as above

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw1   su     vss  {wire_cap}
Cw2   sa     vss  {wire_cap}
Cw3   sn1    vss  {wire_cap}
Cw4   sn2    vss  {wire_cap}
Cw5   sx     vss  {wire_cap}
Cw6   sn3    vss  {wire_cap}
Cw7   qb     vss  {wire_cap}
Cw8   sn4    vss  {wire_cap}
Cw9   eu     vss  {wire_cap}
Cw10  ea     vss  {wire_cap}
Cw11  en1    vss  {wire_cap}
Cw12  ex     vss  {wire_cap}
Cw13  en2    vss  {wire_cap}
Cw14  eb     vss  {wire_cap}
Cw15  en3    vss  {wire_cap}
Cw16  q      vss  {wire_cap}
Cw17  e      vss  {wire_cap}
Cw18  sb     vss  {wire_cap}
Cw19  wn1    vss  {wire_cap}
Cw20  out    vss  {wire_cap}
Cw21  modout vss  {wire_cap}
.ends
