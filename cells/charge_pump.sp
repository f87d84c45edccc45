* =============================================================================
* charge_pump.sp    current-steering pump, 8 to 23 uA trimmed
* =============================================================================
.subckt charge_pump up upb dn dnb trim3 trim2 trim1 trim0 en ibias out vdd vss

* -----------------------------------------------------------------------------
* Enable and reference
* -----------------------------------------------------------------------------
Nenp   enb    en     vdd    vdd  pmos_lvt  l=20n nfin=1    $ static, minimum
Nenn   enb    en     vss    vss  nmos_lvt  l=20n nfin=1    $ static, minimum
Nbias  nbc    ibias  sref   vss  nmos_rvt  l=40n nfin=2    $ 1 uA unit
Nbiasc ibias  ibias  nbc    vss  nmos_slvt l=20n nfin=2    $ self-cascode at the bank cascode density
Nsref  sref   en     vss    vss  nmos_lvt  l=20n nfin=1    $ replica of one unit of source switch
Nboff  ibias  enb    vss    vss  nmos_lvt  l=20n nfin=1    $ takes the bias current and grounds the gate line when off

* -----------------------------------------------------------------------------
* Replica bank for the up mirror
* -----------------------------------------------------------------------------
* Every source is an RVT device under an SLVT cascode on the same gate line.
* The difference in threshold leaves the source about 0.15 V of drain
* headroom, which is all that fits under out = 0.25 V. Source switches are
* sized one fin per unit so that every branch sees the degeneration of the
* reference diode.
Nab    acas   ibias  sab    vss  nmos_rvt  l=40n nfin=16   $ base 8 units
Nab0   acas   ibias  sa0    vss  nmos_rvt  l=40n nfin=2    $ 1 unit
Nab1   acas   ibias  sa1    vss  nmos_rvt  l=40n nfin=4    $ 2 units
Nab2   acas   ibias  sa2    vss  nmos_rvt  l=40n nfin=8    $ 4 units
Nab3   acas   ibias  sa3    vss  nmos_rvt  l=40n nfin=16   $ 8 units
Nacas  pd     ibias  acas   vss  nmos_slvt l=20n nfin=16   $ self-cascode on the bank gate line
Nasb   sab    en     vss    vss  nmos_lvt  l=20n nfin=8    $ one fin per unit
Nas0   sa0    trim0  vss    vss  nmos_lvt  l=20n nfin=1    $ one fin per unit
Nas1   sa1    trim1  vss    vss  nmos_lvt  l=20n nfin=2    $ one fin per unit
Nas2   sa2    trim2  vss    vss  nmos_lvt  l=20n nfin=4    $ one fin per unit
Nas3   sa3    trim3  vss    vss  nmos_lvt  l=20n nfin=8    $ one fin per unit

* -----------------------------------------------------------------------------
* Up source
* -----------------------------------------------------------------------------
Npd    pdc    pd     vdd    vdd  pmos_rvt  l=40n nfin=16   $ 1 uA a fin at trim 8
Npdc   prd    pd     pdc    vdd  pmos_slvt l=20n nfin=32   $ self-cascode, low density for source headroom
Nprd   pd     vss    prd    vdd  pmos_slvt l=20n nfin=12   $ replica of the up steering switch
Npoff  pd     en     vdd    vdd  pmos_lvt  l=20n nfin=1    $ gate line to vdd when off
Nups   pucas  pd     vdd    vdd  pmos_rvt  l=40n nfin=16   $ 1:1 with the diode
Nupc   psrc   pd     pucas  vdd  pmos_slvt l=20n nfin=32   $ matched to Npdc
Nupo   out    upb    psrc   vdd  pmos_slvt l=20n nfin=12   $ low drop keeps the cascode saturated at out = 0.45 V, ss
Nupd   park   up     psrc   vdd  pmos_slvt l=20n nfin=12   $ dummy keeps the source on, matched to Nupo

* -----------------------------------------------------------------------------
* Down source
* -----------------------------------------------------------------------------
Ndn    dcas   ibias  sdb    vss  nmos_rvt  l=40n nfin=16   $ base 8 units
Ndn0   dcas   ibias  sd0    vss  nmos_rvt  l=40n nfin=2    $ 1 unit
Ndn1   dcas   ibias  sd1    vss  nmos_rvt  l=40n nfin=4    $ 2 units
Ndn2   dcas   ibias  sd2    vss  nmos_rvt  l=40n nfin=8    $ 4 units
Ndn3   dcas   ibias  sd3    vss  nmos_rvt  l=40n nfin=16   $ 8 units
Ndcas  nsrc   ibias  dcas   vss  nmos_slvt l=20n nfin=16   $ matched to Nacas
Ndsb   sdb    en     vss    vss  nmos_lvt  l=20n nfin=8    $ one fin per unit
Nds0   sd0    trim0  vss    vss  nmos_lvt  l=20n nfin=1    $ one fin per unit
Nds1   sd1    trim1  vss    vss  nmos_lvt  l=20n nfin=2    $ one fin per unit
Nds2   sd2    trim2  vss    vss  nmos_lvt  l=20n nfin=4    $ one fin per unit
Nds3   sd3    trim3  vss    vss  nmos_lvt  l=20n nfin=8    $ one fin per unit
* The down switches are SLVT like the up switches. With its source near
* 0.33 V an LVT switch turns on late in the dn edge, which leaves a net up
* charge at zero phase error.
Ndno   out    dn     nsrc   vss  nmos_slvt l=20n nfin=12   $ same gate load on the PFD as Nupo
Ndnd   park   dnb    nsrc   vss  nmos_slvt l=20n nfin=12   $ dummy keeps the source on, matched to Ndno

* -----------------------------------------------------------------------------
* Dummy return
* -----------------------------------------------------------------------------
* A self-biased inverter holds the dummy node near mid-supply, close to the
* locked vctrl, so the sources see little step when the steering flips. It
* is switched off with the pump to save its crowbar current in standby.
Nparkp park   park   pkp    vdd  pmos_rvt  l=40n nfin=4    $ trip point near vdd/2, about 4 uA at tt
Nparkn park   park   pkn    vss  nmos_rvt  l=40n nfin=4    $ matched to Nparkp
Npkep  pkp    enb    vdd    vdd  pmos_lvt  l=20n nfin=4    $ inverter off when disabled
Npken  pkn    en     vss    vss  nmos_lvt  l=20n nfin=4    $ inverter off when disabled

* -----------------------------------------------------------------------------
* Gate line decoupling
* -----------------------------------------------------------------------------
* psrc follows out through the on switch and kicks pd through the large
* cascode. Without this capacitor a 100 ps up pulse that moved out by 50 mV
* lifted pd by 5 mV and cut the up current by a tenth before the pulse ended.
Cdpd   pd     vdd    {100f*cap_scale}

* wire loads
Cw1   enb    vss  {wire_cap}
Cw2   sref   vss  {wire_cap}
Cw3   nbc    vss  {wire_cap}
Cw4   ibias  vss  {wire_cap}
Cw5   acas   vss  {wire_cap}
Cw6   pd     vss  {wire_cap}
Cw7   pdc    vss  {wire_cap}
Cw8   prd    vss  {wire_cap}
Cw9   pucas  vss  {wire_cap}
Cw10  psrc   vss  {wire_cap}
Cw11  dcas   vss  {wire_cap}
Cw12  nsrc   vss  {wire_cap}
Cw13  park   vss  {wire_cap}
Cw14  sab    vss  {wire_cap}
Cw15  sa0    vss  {wire_cap}
Cw16  sa1    vss  {wire_cap}
Cw17  sa2    vss  {wire_cap}
Cw18  sa3    vss  {wire_cap}
Cw19  sdb    vss  {wire_cap}
Cw20  sd0    vss  {wire_cap}
Cw21  sd1    vss  {wire_cap}
Cw22  sd2    vss  {wire_cap}
Cw23  sd3    vss  {wire_cap}
Cw24  out    vss  {wire_cap}
Cw25  pkp    vss  {wire_cap}
Cw26  pkn    vss  {wire_cap}
.ends
