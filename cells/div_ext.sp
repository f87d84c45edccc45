* =============================================================================
* div_ext.sp    range extension, reset and feedback retiming
* =============================================================================
.subckt div_ext clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mod0 mod3 ck p3 p2 p1 p0 modin2 rstb fb vdd vss

* -----------------------------------------------------------------------------
* Clock input buffer
* -----------------------------------------------------------------------------
Nkp1  cb    clk   vdd   vdd  pmos_lvt  l=20n nfin=3    $ light load on the ring output
Nkn1  cb    clk   vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nkp2  ck    cb    vdd   vdd  pmos_lvt  l=20n nfin=10   $ about 90 fins of clocked gates on ck
Nkn2  ck    cb    vss   vss  nmos_lvt  l=20n nfin=10   $ as above

* -----------------------------------------------------------------------------
* Program bits and range extension
* -----------------------------------------------------------------------------
* Each bit is buffered locally because the ratio lines are static levels routed from the logic.
Nrp0  r0b   ratio0 vdd  vdd  pmos_lvt  l=20n nfin=1    $ static level
Nrn0  r0b   ratio0 vss  vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp1  p0    r0b   vdd   vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn1  p0    r0b   vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp2  r1b   ratio1 vdd  vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn2  r1b   ratio1 vss  vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp3  p1    r1b   vdd   vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn3  p1    r1b   vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp4  r2b   ratio2 vdd  vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn4  r2b   ratio2 vss  vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp5  p2    r2b   vdd   vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn5  p2    r2b   vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp6  r3b   ratio3 vdd  vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn6  r3b   ratio3 vss  vss  nmos_lvt  l=20n nfin=1    $ as above
Nrp7  p3    r3b   vdd   vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn7  p3    r3b   vss   vss  nmos_lvt  l=20n nfin=1    $ as above

* Below 16 the third cell ends the chain, so its modin is held high and the fourth cell is ignored.
Nrp8  r4b   ratio4 vdd  vdd  pmos_lvt  l=20n nfin=1    $ as above
Nrn8  r4b   ratio4 vss  vss  nmos_lvt  l=20n nfin=1    $ as above
Nxp1  m2n   mod3  xp1   vdd  pmos_lvt  l=20n nfin=2    $ nor of mod3 and r4b, one cell-2 cycle to settle
Nxp2  xp1   r4b   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nxn1  m2n   mod3  vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Nxn2  m2n   r4b   vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Nxp3  modin2 m2n  vdd   vdd  pmos_lvt  l=20n nfin=2    $ one stage 1 load in the third cell
Nxn3  modin2 m2n  vss   vss  nmos_lvt  l=20n nfin=2    $ as above

* -----------------------------------------------------------------------------
* Reset synchronizer
* -----------------------------------------------------------------------------
* Both flops are dynamic and sample rst only while the clock runs. While the clock is stopped
* the nor below still holds the divider in reset, because rst itself feeds it. rst must fall
* only after the clock has run for two cycles, so that s2 holds a sampled high.
Nsp1  sa1   ck    su1   vdd  pmos_lvt  l=20n nfin=2    $ tspc flop, rst is asynchronous
Nsp2  su1   rst   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nsn1  sa1   rst   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nsp3  sx1   ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nsn2  sx1   sa1   sn1   vss  nmos_lvt  l=20n nfin=3    $ as above
Nsn3  sn1   ck    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nsp4  s1b   sx1   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nsn4  s1b   ck    sn2   vss  nmos_lvt  l=20n nfin=2    $ as above
Nsn5  sn2   sx1   vss   vss  nmos_lvt  l=20n nfin=2    $ as above

Nsp5  sa2   ck    su2   vdd  pmos_lvt  l=20n nfin=2    $ second stage against metastability
Nsp6  su2   s1b   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nsn6  sa2   s1b   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nsp7  sx2   ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nsn7  sx2   sa2   sn3   vss  nmos_lvt  l=20n nfin=3    $ as above
Nsn8  sn3   ck    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nsp8  s2    sx2   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nsn9  s2    ck    sn4   vss  nmos_lvt  l=20n nfin=2    $ as above
Nsn10 sn4   sx2   vss   vss  nmos_lvt  l=20n nfin=2    $ as above

* reset assert is immediate, release follows a clock edge
Ntp1  rsn   rst   tp1   vdd  pmos_lvt  l=20n nfin=2    $ nor of rst and s2
Ntp2  tp1   s2    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ntn1  rsn   rst   vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Ntn2  rsn   s2    vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Ntp3  rs    rsn   vdd   vdd  pmos_lvt  l=20n nfin=2    $ drives the two active-high resets and rstb
Ntn3  rs    rsn   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Ntp4  rstb  rs    vdd   vdd  pmos_lvt  l=20n nfin=4    $ about 30 fins of reset gates in the cells
Ntn4  rstb  rs    vss   vss  nmos_lvt  l=20n nfin=4    $ as above

* -----------------------------------------------------------------------------
* Feedback stretch, four delay flops on mod0
* -----------------------------------------------------------------------------
* The flops alternate polarity, so each reset device pulls its output to the level that the
* flushed chain would hold and never fights the flop.
Nap1  aa1   ck    au1   vdd  pmos_lvt  l=20n nfin=2    $ tspc flop at the input rate
Nap2  au1   mod0  vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nan1  aa1   mod0  vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nap3  ax1   ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nan2  ax1   aa1   an1   vss  nmos_lvt  l=20n nfin=3    $ as above
Nan3  an1   ck    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nap4  t1b   ax1   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nan4  t1b   ck    an2   vss  nmos_lvt  l=20n nfin=2    $ as above
Nan5  an2   ax1   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nap5  t1b   rstb  vdd   vdd  pmos_lvt  l=20n nfin=1    $ static hold in reset

Nbp1  ba1   ck    bu1   vdd  pmos_lvt  l=20n nfin=2    $ tspc flop at the input rate
Nbp2  bu1   t1b   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nbn1  ba1   t1b   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nbp3  bx1   ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nbn2  bx1   ba1   bn1   vss  nmos_lvt  l=20n nfin=3    $ as above
Nbn3  bn1   ck    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nbp4  t2    bx1   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nbn4  t2    ck    bn2   vss  nmos_lvt  l=20n nfin=2    $ as above
Nbn5  bn2   bx1   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nbn6  t2    rs    vss   vss  nmos_lvt  l=20n nfin=1    $ static hold in reset

Ncp1  ca1   ck    cu1   vdd  pmos_lvt  l=20n nfin=2    $ tspc flop at the input rate
Ncp2  cu1   t2    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ncn1  ca1   t2    vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Ncp3  cx1   ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ncn2  cx1   ca1   cn1   vss  nmos_lvt  l=20n nfin=3    $ as above
Ncn3  cn1   ck    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Ncp4  t3b   cx1   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ncn4  t3b   ck    cn2   vss  nmos_lvt  l=20n nfin=2    $ as above
Ncn5  cn2   cx1   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Ncp5  t3b   rstb  vdd   vdd  pmos_lvt  l=20n nfin=1    $ static hold in reset

Ndp1  da1   ck    du1   vdd  pmos_lvt  l=20n nfin=2    $ tspc flop at the input rate
Ndp2  du1   t3b   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ndn1  da1   t3b   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Ndp3  dx1   ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ndn2  dx1   da1   dn1   vss  nmos_lvt  l=20n nfin=3    $ as above
Ndn3  dn1   ck    vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Ndp4  t4    dx1   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Ndn4  t4    ck    dn2   vss  nmos_lvt  l=20n nfin=2    $ as above
Ndn5  dn2   dx1   vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Ndn6  t4    rs    vss   vss  nmos_lvt  l=20n nfin=1    $ static hold in reset

* -----------------------------------------------------------------------------
* Feedback flop, fb = mod0 + t1 + t2 + t3 + t4
* -----------------------------------------------------------------------------
Ngp1  g1    mod0  gp1   vdd  pmos_lvt  l=20n nfin=3    $ nor3 of the true taps, three-high stack
Ngp2  gp1   t2    gp2   vdd  pmos_lvt  l=20n nfin=3    $ as above
Ngp3  gp2   t4    vdd   vdd  pmos_lvt  l=20n nfin=3    $ as above
Ngn1  g1    mod0  vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Ngn2  g1    t2    vss   vss  nmos_lvt  l=20n nfin=1    $ as above
Ngn3  g1    t4    vss   vss  nmos_lvt  l=20n nfin=1    $ as above

Nfp1  fa    ck    fu    vdd  pmos_lvt  l=20n nfin=3    $ clocked nand3 of g1, t1b and t3b
Nfp2  fu    g1    vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nfp3  fu    t1b   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nfp4  fu    t3b   vdd   vdd  pmos_lvt  l=20n nfin=2    $ as above
Nfn1  fa    g1    fn1   vss  nmos_lvt  l=20n nfin=3    $ three-high stack
Nfn2  fn1   t1b   fn2   vss  nmos_lvt  l=20n nfin=3    $ as above
Nfn3  fn2   t3b   vss   vss  nmos_lvt  l=20n nfin=3    $ as above
Nfp5  fx    ck    vdd   vdd  pmos_lvt  l=20n nfin=2    $ precharge
Nfn4  fx    fa    fn3   vss  nmos_lvt  l=20n nfin=4    $ fx must fall before fbx dips at the clock edge
Nfn5  fn3   ck    vss   vss  nmos_lvt  l=20n nfin=4    $ as above
Nfp6  fbx   fx    vdd   vdd  pmos_lvt  l=20n nfin=3    $ sets the fb rising edge
Nfn6  fbx   ck    fn4   vss  nmos_lvt  l=20n nfin=2    $ weak to keep the edge dip on fbx small
Nfn7  fn4   fx    vss   vss  nmos_lvt  l=20n nfin=2    $ as above
Nfn8  fbx   rs    vss   vss  nmos_lvt  l=20n nfin=1    $ static hold in reset

* The first inverter is skewed low so that the dip on fbx at a held-high clock edge stays
* below its threshold and never reaches fb.
Nop1  fbn   fbx   vdd   vdd  pmos_lvt  l=20n nfin=1    $ skewed, low switching point
Non1  fbn   fbx   vss   vss  nmos_lvt  l=20n nfin=4    $ as above
Nop2  fb    fbn   vdd   vdd  pmos_lvt  l=20n nfin=4    $ pfd, sampler and logic inputs
Non2  fb    fbn   vss   vss  nmos_lvt  l=20n nfin=4    $ as above

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw1    cb     vss  {wire_cap}
Cw2    ck     vss  {wire_cap}
Cw3    r0b    vss  {wire_cap}
Cw4    p0     vss  {wire_cap}
Cw5    r1b    vss  {wire_cap}
Cw6    p1     vss  {wire_cap}
Cw7    r2b    vss  {wire_cap}
Cw8    p2     vss  {wire_cap}
Cw9    r3b    vss  {wire_cap}
Cw10   p3     vss  {wire_cap}
Cw11   r4b    vss  {wire_cap}
Cw12   m2n    vss  {wire_cap}
Cw13   xp1    vss  {wire_cap}
Cw14   modin2 vss  {wire_cap}
Cw15   su1    vss  {wire_cap}
Cw16   sa1    vss  {wire_cap}
Cw17   sx1    vss  {wire_cap}
Cw18   sn1    vss  {wire_cap}
Cw19   s1b    vss  {wire_cap}
Cw20   sn2    vss  {wire_cap}
Cw21   su2    vss  {wire_cap}
Cw22   sa2    vss  {wire_cap}
Cw23   sx2    vss  {wire_cap}
Cw24   sn3    vss  {wire_cap}
Cw25   s2     vss  {wire_cap}
Cw26   sn4    vss  {wire_cap}
Cw27   rsn    vss  {wire_cap}
Cw28   tp1    vss  {wire_cap}
Cw29   rs     vss  {wire_cap}
Cw30   rstb   vss  {wire_cap}
Cw31   au1    vss  {wire_cap}
Cw32   aa1    vss  {wire_cap}
Cw33   ax1    vss  {wire_cap}
Cw34   an1    vss  {wire_cap}
Cw35   t1b    vss  {wire_cap}
Cw36   an2    vss  {wire_cap}
Cw37   bu1    vss  {wire_cap}
Cw38   ba1    vss  {wire_cap}
Cw39   bx1    vss  {wire_cap}
Cw40   bn1    vss  {wire_cap}
Cw41   t2     vss  {wire_cap}
Cw42   bn2    vss  {wire_cap}
Cw43   cu1    vss  {wire_cap}
Cw44   ca1    vss  {wire_cap}
Cw45   cx1    vss  {wire_cap}
Cw46   cn1    vss  {wire_cap}
Cw47   t3b    vss  {wire_cap}
Cw48   cn2    vss  {wire_cap}
Cw49   du1    vss  {wire_cap}
Cw50   da1    vss  {wire_cap}
Cw51   dx1    vss  {wire_cap}
Cw52   dn1    vss  {wire_cap}
Cw53   t4     vss  {wire_cap}
Cw54   dn2    vss  {wire_cap}
Cw55   g1     vss  {wire_cap}
Cw56   gp1    vss  {wire_cap}
Cw57   gp2    vss  {wire_cap}
Cw58   fu     vss  {wire_cap}
Cw59   fa     vss  {wire_cap}
Cw60   fn1    vss  {wire_cap}
Cw61   fn2    vss  {wire_cap}
Cw62   fx     vss  {wire_cap}
Cw63   fn3    vss  {wire_cap}
Cw64   fbx    vss  {wire_cap}
Cw65   fn4    vss  {wire_cap}
Cw66   fbn    vss  {wire_cap}
Cw67   fb     vss  {wire_cap}
.ends
