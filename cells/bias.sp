* =============================================================================
* bias.sp    constant-gm bias, compensated reference and vref
* =============================================================================
.subckt bias stby vref ipump idac iband iota iv2i vdd vss

* -----------------------------------------------------------------------------
* constant-gm core
* -----------------------------------------------------------------------------
Nga1  gng   gpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ long L for mirror output resistance
Nga2  gpg   gpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ matches Nga1
Nga3  gng   gng   vss   vss  nmos_lvt  l=60n nfin=2    $ unit device of the beta multiplier
Nga4  gpg   gng   gsrc  vss  nmos_lvt  l=60n nfin=8    $ K = 4
R1    gsrc  vss   {48k*res_scale}

* start-up, constant-gm core
Rsa   vdd   gsu   {10meg*res_scale}
Nsa1  gpg   gsu   vss   vss  nmos_rvt  l=20n nfin=1    $ pulls the PMOS gates down at power-up
Nsa2  gsu   gng   vss   vss  nmos_lvt  l=20n nfin=4    $ strong enough to sink Rsa at the lowest gate voltage

* -----------------------------------------------------------------------------
* CTAT branch
* -----------------------------------------------------------------------------
* Ncm2 holds the gate voltage of Ncm1 across R3, so the current in Ncp2 falls
* with temperature and cancels the rise of the constant-gm current.
Ncp1  cd    cpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ self-bias for Ncm1, 1:1 with Ncp2
Ncs   cd    gpg   vdd   vdd  pmos_lvt  l=200n nfin=1   $ small start current from the constant-gm core
Ncm1  cd    cg    vss   vss  nmos_lvt  l=60n nfin=2    $ sets the CTAT voltage
Ncm2  cpg   cd    cg    vss  nmos_slvt l=60n nfin=4    $ follower, low threshold for headroom at 0.665 V
Ncp2  cpg   cpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ CTAT mirror reference
R3    cg    vss   {350k*res_scale}
Ccd   cd    vss   {20f*cap_scale}

* -----------------------------------------------------------------------------
* outputs
* -----------------------------------------------------------------------------
Noa   iota  gpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ 1:1 with Nga2
Nov   iv2i  gpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ 1:1 with Nga2

* compensated outputs, each a CTAT unit in parallel with a quarter PTAT unit
* (two single-fin devices in series) that cancels its slope. The DAC output
* is four such units, for a 4 uA reference.
Nbc1  iband cpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ CTAT unit
Nbc2  iband cpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ CTAT unit, second
Nbt1  bt1   gpg   vdd   vdd  pmos_lvt  l=60n nfin=1    $ quarter PTAT, upper
Nbt2  iband gpg   bt1   vdd  pmos_lvt  l=60n nfin=1    $ quarter PTAT, lower
Nbt3  bt3   gpg   vdd   vdd  pmos_lvt  l=60n nfin=1    $ second quarter PTAT, upper
Nbt4  iband gpg   bt3   vdd  pmos_lvt  l=60n nfin=1    $ second quarter PTAT, lower
Npc   pmir  cpg   vdd   vdd  pmos_lvt  l=60n nfin=2    $ CTAT unit
Npt1  pt1   gpg   vdd   vdd  pmos_lvt  l=60n nfin=1    $ quarter PTAT, upper
Npt2  pmir  gpg   pt1   vdd  pmos_lvt  l=60n nfin=1    $ quarter PTAT, lower
Ndc   idac  cpg   vdd   vdd  pmos_lvt  l=60n nfin=8    $ four CTAT units
Ndt1  dt1   gpg   vdd   vdd  pmos_lvt  l=60n nfin=4    $ four quarter PTAT units, upper
Ndt2  idac  gpg   dt1   vdd  pmos_lvt  l=60n nfin=4    $ four quarter PTAT units, lower

* standby switch in the drain, so the mirror gate-source voltage is untouched
* The DAC output has none, because the DAC keeps its reference diodes
* running in standby.
Nsp   ipump stby  pmir  vdd  pmos_lvt  l=20n nfin=2    $ few mV drop at 1 uA

* -----------------------------------------------------------------------------
* vref divider
* -----------------------------------------------------------------------------
Rv1   vdd   vref  {400k*res_scale}
Rv2   vref  vss   {400k*res_scale}
Cv1   vdd   vref  {100f*cap_scale}
Cv2   vref  vss   {100f*cap_scale}

* wire loads
Cw1   gpg   vss   {wire_cap}
Cw2   gng   vss   {wire_cap}
Cw3   gsrc  vss   {wire_cap}
Cw4   gsu   vss   {wire_cap}
Cw5   cpg   vss   {wire_cap}
Cw6   cd    vss   {wire_cap}
Cw7   cg    vss   {wire_cap}
Cw8   pmir  vss   {wire_cap}
Cw9   bt1   vss   {wire_cap}
Cw10  bt3   vss   {wire_cap}
Cw11  pt1   vss   {wire_cap}
Cw12  dt1   vss   {wire_cap}
Cw13  vref  vss   {wire_cap}
Cw14  ipump vss   {wire_cap}
Cw15  idac  vss   {wire_cap}
Cw16  iband vss   {wire_cap}
Cw17  iota  vss   {wire_cap}
Cw18  iv2i  vss   {wire_cap}
.ends
