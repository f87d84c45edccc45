* =============================================================================
* ring_stage.sp    current-starved pseudo-differential ring delay cell
* =============================================================================
.subckt ring_stage inp inn outp outn band2 band1 band0 stop pbias nbias vdd vss

* stop control
Nstopp   stopb  stop   vdd    vdd  pmos_lvt   l=20n nfin=2     $ drives the tail switch gate
Nstopn   stopb  stop   vss    vss  nmos_lvt   l=20n nfin=2     $ drives the tail switch gate

* starving devices
* Stop opens series switches, not the head and tail gates, so the stopped
* ring leaves no charge to dump on pbias and nbias at restart.
Nhead    hdrain pbias  vdd    vdd  pmos_slvt  l=40n nfin=128   $ 2L for flicker, 4x the pbias diode
Nhsw     vtop   stop   hdrain vdd  pmos_slvt  l=20n nfin=64    $ about 15 mV in triode
Ntail    tdrain nbias  vss    vss  nmos_slvt  l=40n nfin=96    $ 2L for flicker, 4x the nbias diode
Ntsw     vbot   stopb  tdrain vss  nmos_slvt  l=20n nfin=48    $ about 15 mV in triode

* inverter pair
Ninpp    outn   inp    vtop   vdd  pmos_slvt  l=20n nfin=56    $ drive well above the tail current
Ninpn    outn   inp    vbot   vss  nmos_slvt  l=20n nfin=56    $ drive well above the tail current
Ninnp    outp   inn    vtop   vdd  pmos_slvt  l=20n nfin=56    $ drive well above the tail current
Ninnn    outp   inn    vbot   vss  nmos_slvt  l=20n nfin=56    $ drive well above the tail current

* cross-coupled latch
Nlatpp   outp   outn   vtop   vdd  pmos_slvt  l=20n nfin=14    $ quarter of the inverter, keeps the ring differential
Nlatpn   outp   outn   vbot   vss  nmos_slvt  l=20n nfin=14    $ quarter of the inverter
Nlatnp   outn   outp   vtop   vdd  pmos_slvt  l=20n nfin=14    $ quarter of the inverter
Nlatnn   outn   outp   vbot   vss  nmos_slvt  l=20n nfin=14    $ quarter of the inverter

* parked outputs while stopped
Nparkp   outp   stop   vss    vss  nmos_rvt   l=300n nfin=1    $ weak, stage 1 fights it while stopped
Nparkn   outn   stopb  vdd    vdd  pmos_rvt   l=300n nfin=1    $ weak, stage 1 fights it while stopped

* fixed load
Cfixp    outp   vss    {10f*cap_scale}
Cfixn    outn   vss    {10f*cap_scale}

* band bit inverters
Nb2ip    band2b band2  vdd    vdd  pmos_lvt   l=20n nfin=2     $ drives two switch gates
Nb2in    band2b band2  vss    vss  nmos_lvt   l=20n nfin=2     $ drives two switch gates
Nb1ip    band1b band1  vdd    vdd  pmos_lvt   l=20n nfin=1     $ drives two switch gates
Nb1in    band1b band1  vss    vss  nmos_lvt   l=20n nfin=1     $ drives two switch gates
Nb0ip    band0b band0  vdd    vdd  pmos_lvt   l=20n nfin=1     $ drives two switch gates
Nb0in    band0b band0  vss    vss  nmos_lvt   l=20n nfin=1     $ drives two switch gates

* band loads
* A load is in with its bit at 0. Full pass gates keep the load weight
* independent of the threshold corner, and a disabled load is pulled to vss
* to avoid a floating node.
Nsp0p    outp   band0  lp0    vdd  pmos_slvt  l=20n nfin=4     $ unit switch, on-resistance well under the load
Nsp0n    outp   band0b lp0    vss  nmos_slvt  l=20n nfin=3     $ unit switch
Nsp1p    outp   band1  lp1    vdd  pmos_slvt  l=20n nfin=8     $ 2x unit
Nsp1n    outp   band1b lp1    vss  nmos_slvt  l=20n nfin=6     $ 2x unit
Nsp2p    outp   band2  lp2    vdd  pmos_slvt  l=20n nfin=16    $ 4x unit
Nsp2n    outp   band2b lp2    vss  nmos_slvt  l=20n nfin=12    $ 4x unit
Nsn0p    outn   band0  ln0    vdd  pmos_slvt  l=20n nfin=4     $ unit switch
Nsn0n    outn   band0b ln0    vss  nmos_slvt  l=20n nfin=3     $ unit switch
Nsn1p    outn   band1  ln1    vdd  pmos_slvt  l=20n nfin=8     $ 2x unit
Nsn1n    outn   band1b ln1    vss  nmos_slvt  l=20n nfin=6     $ 2x unit
Nsn2p    outn   band2  ln2    vdd  pmos_slvt  l=20n nfin=16    $ 4x unit
Nsn2n    outn   band2b ln2    vss  nmos_slvt  l=20n nfin=12    $ 4x unit
Ndp0     lp0    band0  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndp1     lp1    band1  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndp2     lp2    band2  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndn0     ln0    band0  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndn1     ln1    band1  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndn2     ln2    band2  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Clp0     lp0    vss    {4.5f*cap_scale}
Clp1     lp1    vss    {9f*cap_scale}
Clp2     lp2    vss    {18f*cap_scale}
Cln0     ln0    vss    {4.5f*cap_scale}
Cln1     ln1    vss    {9f*cap_scale}
Cln2     ln2    vss    {18f*cap_scale}

* wire loads
Cw1      outp   vss    {wire_cap}
Cw2      outn   vss    {wire_cap}
Cw3      vtop   vss    {wire_cap}
Cw4      vbot   vss    {wire_cap}
Cw5      stopb  vss    {wire_cap}
Cw6      hdrain vss    {wire_cap}
Cw7      tdrain vss    {wire_cap}
Cw8      lp0    vss    {wire_cap}
Cw9      lp1    vss    {wire_cap}
Cw10     lp2    vss    {wire_cap}
Cw11     ln0    vss    {wire_cap}
Cw12     ln1    vss    {wire_cap}
Cw13     ln2    vss    {wire_cap}
Cw14     band2b vss    {wire_cap}
Cw15     band1b vss    {wire_cap}
Cw16     band0b vss    {wire_cap}
.ends ring_stage
