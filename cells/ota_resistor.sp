* =============================================================================
* ota_resistor.sp    unity-gain OTA used as the loop resistor
* =============================================================================
.subckt ota_resistor vref out en ibias vdd vss

* -----------------------------------------------------------------------------
* Enable and bias
* -----------------------------------------------------------------------------
Nenp   enb    en     vdd    vdd  pmos_lvt   l=20n nfin=1    $ static, minimum
Nenn   enb    en     vss    vss  nmos_lvt   l=20n nfin=1    $ static, minimum
Nbias  ibias  ibias  vss    vss  nmos_lvt   l=40n nfin=5    $ 1 uA from the constant-gm bias
Nboff  ibias  enb    vss    vss  nmos_lvt   l=20n nfin=1    $ takes the bias current and stops the tail when off
Ntail  tail   ibias  vss    vss  nmos_lvt   l=40n nfin=8    $ 1.6 uA tail sets Gm

* -----------------------------------------------------------------------------
* Input pair and mirror
* -----------------------------------------------------------------------------
* The inverting input is the output itself, so Nin2 is diode connected and
* the cell looks like R = 1/gm(Nin) from out. R tracks the bias resistor only
* if the gm device of the constant-gm bias is also SLVT at l = 20 nm and runs
* at the same 0.4 uA a fin.
Nin1   mirror vref   tail   vss  nmos_slvt  l=20n nfin=2    $ weak inversion, SLVT keeps the tail saturated at vref
Nin2   out    out    tail   vss  nmos_slvt  l=20n nfin=2    $ matched to Nin1
Nld1   mirror mirror vdd    vdd  pmos_lvt   l=40n nfin=2    $ mirror pole well above 1 GHz
Nld2   out    mirror vdd    vdd  pmos_lvt   l=40n nfin=2    $ matched to Nld1

* -----------------------------------------------------------------------------
* Ripple capacitor
* -----------------------------------------------------------------------------
Cripple out   vss    {40f*cap_scale}

* wire loads
Cw1    enb    vss  {wire_cap}
Cw2    ibias  vss  {wire_cap}
Cw3    tail   vss  {wire_cap}
Cw4    mirror vss  {wire_cap}
Cw5    out    vss  {wire_cap}
.ends
