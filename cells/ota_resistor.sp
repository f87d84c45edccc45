* =============================================================================
* ota_resistor.sp    unity-gain OTA used as the loop resistor
* =============================================================================
.subckt ota_resistor vref out en ibias vdd vss

* -----------------------------------------------------------------------------
* Enable and bias
* -----------------------------------------------------------------------------
Nenp   enb    en     vdd    vdd  pmos_lvt   l=20n nfin=1    $ static, minimum
Nenn   enb    en     vss    vss  nmos_lvt   l=20n nfin=1    $ static, minimum
Nbias  ibias  ibias  vss    vss  nmos_lvt   l=60n nfin=2    $ 1 uA, same density as the constant-gm unit device
Nboff  ibias  enb    vss    vss  nmos_lvt   l=20n nfin=1    $ takes the bias current and stops the tail when off
Ntail  tail   ibias  vss    vss  nmos_lvt   l=60n nfin=8    $ 4 uA, common so that its noise cancels
Nfref  fpg    ibias  vss    vss  nmos_lvt   l=60n nfin=4    $ 2 uA into the follower mirror
Nfdio  fpg    fpg    vdd    vdd  pmos_lvt   l=60n nfin=4    $ follower mirror diode
Npoff  fpg    en     vdd    vdd  pmos_lvt   l=20n nfin=1    $ follower sources off when disabled

* -----------------------------------------------------------------------------
* Level shift
* -----------------------------------------------------------------------------
* At the constant-gm density an LVT input device needs about 0.3 V of gate
* drive at ss and -40 C, which leaves no tail headroom under vdd/2. Matched
* PMOS followers lift both inputs by 0.09 to 0.18 V.
Nfs1   g1     fpg    vdd    vdd  pmos_lvt   l=60n nfin=6    $ 3 uA
Nfs2   g2     fpg    vdd    vdd  pmos_lvt   l=60n nfin=6    $ 3 uA
Nfol1  vss    vref   g1     vdd  pmos_slvt  l=20n nfin=12   $ low density for a small shift
Nfol2  vss    out    g2     vdd  pmos_slvt  l=20n nfin=12   $ matched to Nfol1

* -----------------------------------------------------------------------------
* Degenerated pair and mirror
* -----------------------------------------------------------------------------
* R = 1/gm(Nin) + Rdeg. Nin runs at the density of the constant-gm unit device
* and Rdeg is of the same kind as the bias resistor, so both terms scale with
* that resistor. With the 4 uA tail the slope resistance stays within 10 %
* over vref +- 60 mV, where a plain pair on a 1.6 uA tail lost half its Gm.
Nin1   mirror g1     s1     vss  nmos_lvt   l=60n nfin=4    $ 2 uA, 0.5 uA a fin
Nin2   out    g2     s2     vss  nmos_lvt   l=60n nfin=4    $ matched to Nin1
Rdeg1  s1     tail   {22k*res_scale}
Rdeg2  s2     tail   {22k*res_scale}
Nld1   mirror mirror ld1    vdd  pmos_slvt  l=60n nfin=2    $ high density for low noise current
Nld2   out    mirror ld2    vdd  pmos_slvt  l=60n nfin=2    $ matched to Nld1
Rld1   vdd    ld1    {25k*res_scale}
Rld2   vdd    ld2    {25k*res_scale}

* -----------------------------------------------------------------------------
* Ripple capacitor
* -----------------------------------------------------------------------------
Cripple out   vss    {40f*cap_scale}

* wire loads
Cw1    enb    vss  {wire_cap}
Cw2    ibias  vss  {wire_cap}
Cw3    tail   vss  {wire_cap}
Cw4    fpg    vss  {wire_cap}
Cw5    g1     vss  {wire_cap}
Cw6    g2     vss  {wire_cap}
Cw7    s1     vss  {wire_cap}
Cw8    s2     vss  {wire_cap}
Cw9    mirror vss  {wire_cap}
Cw10   ld1    vss  {wire_cap}
Cw11   ld2    vss  {wire_cap}
Cw12   out    vss  {wire_cap}
.ends
