* =============================================================================
* ring_stage.sp    current-starved pseudo-differential ring delay cell
* =============================================================================
.subckt ring_stage inp inn outp outn band2 band1 band0 stop pbias nbias vdd vss

* stop control
Nstopp   stopb  stop   vdd    vdd  pmos_lvt   l=20n nfin=2     $ drives the tail switch gates
Nstopn   stopb  stop   vss    vss  nmos_lvt   l=20n nfin=2     $ drives the tail switch gates

* -----------------------------------------------------------------------------
* Starving devices
* -----------------------------------------------------------------------------
* band2 adds the fast head and tail, so bands 4 to 7 run on 2.2 times the
* current of bands 0 to 3. With loads alone the top band step would be near
* 1.3, more than the DAC moves a band at ss. Stop opens series switches, not
* the head and tail gates, so the stopped ring leaves no charge to dump on
* pbias and nbias at restart.
Nhead    hdrain pbias  vdd    vdd  pmos_slvt  l=40n nfin=102   $ 2L for flicker, 1.16x the pbias diode
Nhfast   hfast  pbias  vdd    vdd  pmos_slvt  l=40n nfin=123   $ 2L for flicker, 1.40x the pbias diode
Nhband   hdrain band2b hfast  vdd  pmos_slvt  l=20n nfin=62    $ half the head fins, deep in triode
Nhsw     vtop   stop   hdrain vdd  pmos_slvt  l=20n nfin=112   $ half the head fins, deep in triode
Ntail    tdrain nbias  vss    vss  nmos_slvt  l=40n nfin=76    $ 2L for flicker, 1.12x the nbias diode
Ntfast   tfast  nbias  vss    vss  nmos_slvt  l=40n nfin=92    $ 2L for flicker, 1.35x the nbias diode
Ntband   tdrain band2  tfast  vss  nmos_slvt  l=20n nfin=46    $ half the tail fins, deep in triode
Ntsw     vbot   stopb  tdrain vss  nmos_slvt  l=20n nfin=84    $ half the tail fins, deep in triode

* inverter pair
* Strong inverters keep the heads near saturation, which holds the DAC span
* at ss.
Ninpp    outn   inp    vtop   vdd  pmos_slvt  l=20n nfin=160   $ several times the head current
Ninpn    outn   inp    vbot   vss  nmos_slvt  l=20n nfin=160   $ several times the tail current
Ninnp    outp   inn    vtop   vdd  pmos_slvt  l=20n nfin=160   $ several times the head current
Ninnn    outp   inn    vbot   vss  nmos_slvt  l=20n nfin=160   $ several times the tail current

* cross-coupled latch
Nlatpp   outp   outn   vtop   vdd  pmos_slvt  l=20n nfin=40    $ quarter of the inverter, keeps the ring differential
Nlatpn   outp   outn   vbot   vss  nmos_slvt  l=20n nfin=40    $ quarter of the inverter
Nlatnp   outn   outp   vtop   vdd  pmos_slvt  l=20n nfin=40    $ quarter of the inverter
Nlatnn   outn   outp   vbot   vss  nmos_slvt  l=20n nfin=40    $ quarter of the inverter

* parked outputs while stopped
Nparkp   outp   stop   vss    vss  nmos_rvt   l=300n nfin=1    $ weak, stage 1 fights it while stopped
Nparkn   outn   stopb  vdd    vdd  pmos_rvt   l=300n nfin=1    $ weak, stage 1 fights it while stopped

* load supply
* The stopped stages leave their outputs between the rails, where the load
* inverters would draw about 30 uA of crowbar current at tt, so their supply
* is cut in standby. A 64-fin header slows the running ring by about 0.3 %,
* where 32 fins cost 0.5 %.
Nldsw    vload  stop   vdd    vdd  pmos_lvt   l=20n nfin=64    $ low leakage while stopped

* fixed load
* The loads are inverter inputs, so that they follow the transistor corners
* and not the capacitor scale. With capacitors the ring moved by a factor of
* 2.0 between the crossings, more than the bands could cover.
Nfixpn   dfixp  outp   vss    vss  nmos_rvt   l=100n nfin=30   $ about 10 fF with its PMOS, long for a small crowbar
Nfixpp   dfixp  outp   vload  vdd  pmos_rvt   l=100n nfin=30   $ about 10 fF with its NMOS
Nfixnn   dfixn  outn   vss    vss  nmos_rvt   l=100n nfin=30   $ about 10 fF with its PMOS
Nfixnp   dfixn  outn   vload  vdd  pmos_rvt   l=100n nfin=30   $ about 10 fF with its NMOS

* band bit inverters
Nb2ip    band2b band2  vdd    vdd  pmos_lvt   l=20n nfin=4     $ drives the fast head switch
Nb2in    band2b band2  vss    vss  nmos_lvt   l=20n nfin=4     $ drives the fast head switch
Nb1ip    band1b band1  vdd    vdd  pmos_lvt   l=20n nfin=1     $ drives two switch gates
Nb1in    band1b band1  vss    vss  nmos_lvt   l=20n nfin=1     $ drives two switch gates
Nb0ip    band0b band0  vdd    vdd  pmos_lvt   l=20n nfin=1     $ drives two switch gates
Nb0in    band0b band0  vss    vss  nmos_lvt   l=20n nfin=1     $ drives two switch gates

* -----------------------------------------------------------------------------
* Band loads
* -----------------------------------------------------------------------------
* A load is in with its bit at 0. Full pass gates keep the load weight
* independent of the threshold corner, and a disabled load is pulled to vss
* to avoid a floating node.
Nsp0p    outp   band0  lp0    vdd  pmos_slvt  l=20n nfin=6     $ unit switch, on-resistance well under the load
Nsp0n    outp   band0b lp0    vss  nmos_slvt  l=20n nfin=6     $ unit switch
Nsp1p    outp   band1  lp1    vdd  pmos_slvt  l=20n nfin=12    $ 2x unit
Nsp1n    outp   band1b lp1    vss  nmos_slvt  l=20n nfin=12    $ 2x unit
Nsn0p    outn   band0  ln0    vdd  pmos_slvt  l=20n nfin=6     $ unit switch
Nsn0n    outn   band0b ln0    vss  nmos_slvt  l=20n nfin=6     $ unit switch
Nsn1p    outn   band1  ln1    vdd  pmos_slvt  l=20n nfin=12    $ 2x unit
Nsn1n    outn   band1b ln1    vss  nmos_slvt  l=20n nfin=12    $ 2x unit
Ndp0     lp0    band0  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndp1     lp1    band1  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndn0     ln0    band0  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Ndn1     ln1    band1  vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Nlp0n    dlp0   lp0    vss    vss  nmos_rvt   l=100n nfin=23   $ unit load, about 7.7 fF with its PMOS
Nlp0p    dlp0   lp0    vload  vdd  pmos_rvt   l=100n nfin=23   $ unit load
Nlp1n    dlp1   lp1    vss    vss  nmos_rvt   l=100n nfin=46   $ 2x unit
Nlp1p    dlp1   lp1    vload  vdd  pmos_rvt   l=100n nfin=46   $ 2x unit
Nln0n    dln0   ln0    vss    vss  nmos_rvt   l=100n nfin=23   $ unit load
Nln0p    dln0   ln0    vload  vdd  pmos_rvt   l=100n nfin=23   $ unit load
Nln1n    dln1   ln1    vss    vss  nmos_rvt   l=100n nfin=46   $ 2x unit
Nln1p    dln1   ln1    vload  vdd  pmos_rvt   l=100n nfin=46   $ 2x unit

* wire loads
Cw1      outp   vss    {wire_cap}
Cw2      outn   vss    {wire_cap}
Cw3      vtop   vss    {wire_cap}
Cw4      vbot   vss    {wire_cap}
Cw5      stopb  vss    {wire_cap}
Cw6      hdrain vss    {wire_cap}
Cw7      tdrain vss    {wire_cap}
Cw8      hfast  vss    {wire_cap}
Cw9      tfast  vss    {wire_cap}
Cw10     lp0    vss    {wire_cap}
Cw11     lp1    vss    {wire_cap}
Cw12     ln0    vss    {wire_cap}
Cw13     ln1    vss    {wire_cap}
Cw14     band2b vss    {wire_cap}
Cw15     band1b vss    {wire_cap}
Cw16     band0b vss    {wire_cap}
Cw17     dfixp  vss    {wire_cap}
Cw18     dfixn  vss    {wire_cap}
Cw19     dlp0   vss    {wire_cap}
Cw20     dlp1   vss    {wire_cap}
Cw21     dln0   vss    {wire_cap}
Cw22     dln1   vss    {wire_cap}
Cw23     vload  vss    {wire_cap}
.ends ring_stage
