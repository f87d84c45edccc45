* =============================================================================
* sampler.sp    StrongARM bang-bang sampler with SR hold latch
* =============================================================================
.subckt sampler ref fb early vdd vss

* -----------------------------------------------------------------------------
* StrongARM latch
* -----------------------------------------------------------------------------
* fb is compared against ref itself rather than a fixed threshold. While both
* edges ramp the pair sees slope times skew, so the decision flips at zero skew
* whatever the aperture delay of the tail.
Ntail tail  ref   vss   vss  nmos_lvt  l=20n nfin=8    $ fast turn-on sets the aperture
Nin1  xp    fb    tail  vss  nmos_lvt  l=20n nfin=8    $ pair sized for about 10 mV sigma each
Nin2  xn    ref   tail  vss  nmos_lvt  l=20n nfin=8    $ matches Nin1
Nlt1  op    on    xp    vss  nmos_lvt  l=20n nfin=4    $ regeneration
Nlt2  on    op    xn    vss  nmos_lvt  l=20n nfin=4    $ matches Nlt1
Npl1  op    on    vdd   vdd  pmos_lvt  l=20n nfin=4    $ regeneration
Npl2  on    op    vdd   vdd  pmos_lvt  l=20n nfin=4    $ matches Npl1

* precharge while ref is low
Npr1  op    ref   vdd   vdd  pmos_lvt  l=20n nfin=2    $ resets op within the low phase
Npr2  on    ref   vdd   vdd  pmos_lvt  l=20n nfin=2    $ matches Npr1
Npr3  xp    ref   vdd   vdd  pmos_lvt  l=20n nfin=2    $ clears memory on the internal node
Npr4  xn    ref   vdd   vdd  pmos_lvt  l=20n nfin=2    $ matches Npr3

* fb load matching ref
* The gate load of Ntail and the precharge devices is matched by a capacitor
* on fb. Dummy transistors with shorted drain and source made the whole core's
* operating point singular.
Cdm   fb    vss   {0.85f*cap_scale}    $ gate load of 8 NMOS and 8 PMOS fins at mid-swing

* -----------------------------------------------------------------------------
* SR hold latch
* -----------------------------------------------------------------------------
* op falls when fb was high, which sets early. Both latch inputs use pin A so
* that the two sides of the StrongARM see the same load.
Xsr1  vss vdd op  earlyb early   NAND2xp33_ASAP7_75t_R
Xsr2  vss vdd on  early  earlyb  NAND2xp33_ASAP7_75t_R

* wire loads
Cw1   tail  vss   {wire_cap}
Cw2   xp    vss   {wire_cap}
Cw3   xn    vss   {wire_cap}
Cw4   op    vss   {wire_cap}
Cw5   on    vss   {wire_cap}
Cw6   earlyb vss  {wire_cap}
Cw7   early vss   {wire_cap}
.ends
