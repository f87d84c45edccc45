* =============================================================================
* ring_bias.sp    ring stage bias from base, DAC and vctrl currents
* =============================================================================
.subckt ring_bias vctrl vref idac iband iv2i stby pbias nbias vdd vss

* standby control
Nstbyp   stbyb  stby   vdd    vdd  pmos_lvt   l=20n nfin=1     $ static level only
Nstbyn   stbyb  stby   vss    vss  nmos_lvt   l=20n nfin=1     $ static level only

* base current
* The 2 uA reference is filtered at 80 kHz before it is mirrored up 56 times,
* so its noise does not reach the ring. The standby switch sits in the drain
* to leave the filter charged.
*
* The mirror's gate charge moves with its drain at the standby edges and
* kicks nbfilt, which the ring feels for microseconds after a wake. Cbase is
* 8 pF to keep the kick small, and Ccomp from stby returns the charge, within
* 12 uV of nbfilt over tt, ss and ff.
Nbase    iband  iband  vss    vss  nmos_lvt   l=100n nfin=1    $ long and narrow for low gm/Id
Rbase    iband  nbfilt {250k*res_scale}
Cbase    nbfilt vss    {8p*cap_scale}
Ccomp    stby   nbfilt {0.8f*cap_scale}
Nbmirror nbsw   nbfilt vss    vss  nmos_lvt   l=100n nfin=56   $ 112 uA base current, DAC full scale is 57 % of it
Nbcut    idac   stbyb  nbsw   vss  nmos_lvt   l=20n nfin=32    $ under 10 mV at 112 uA

* -----------------------------------------------------------------------------
* Level shift
* -----------------------------------------------------------------------------
* An LVT input at the constant-gm density needs about 0.3 V of gate drive at
* ss and -40 C, which left the tails 49 mV of drain against 105 mV of vdssat.
* Matched PMOS followers lift both inputs, as in the OTA resistor.
Nfref    fpg    iv2i   vss    vss  nmos_slvt  l=120n nfin=4    $ 2 uA into the follower mirror
Nfdio    fpg    fpg    vdd    vdd  pmos_lvt   l=60n  nfin=4    $ follower mirror diode
Npoff    fpg    stbyb  vdd    vdd  pmos_lvt   l=20n  nfin=1    $ follower sources off in standby
Nfs1     g1     fpg    vdd    vdd  pmos_lvt   l=60n  nfin=8    $ 4 uA
Nfs2     g2     fpg    vdd    vdd  pmos_lvt   l=60n  nfin=8    $ 4 uA
Nfol1    vss    vctrl  g1     vdd  pmos_slvt  l=20n  nfin=16   $ low density for a small shift
Nfol2    vss    vref   g2     vdd  pmos_slvt  l=20n  nfin=16   $ matched to Nfol1

* -----------------------------------------------------------------------------
* vctrl to current
* -----------------------------------------------------------------------------
* The input pair runs at the constant-gm unit density (LVT, 60 nm, 0.5 uA a
* fin) and Rdegen is of the bias resistor's kind (1.5 R1 / 4), so the gain
* scales as 1/R1 and cancels the loop resistor's R1. gm x Rdegen/2 is about
* 1.9, for a mean gain out to vref +-100 mV close to the centre gain. Rdegen
* is 1.5 and not 1.75 R1 / 4 because the followers pass about 0.92 of vctrl.
* The vref side returns its current to the sum through Nmirout, so the pair
* adds no standing current and the tail noise cancels.
Nv2i     iv2i   iv2i   vss    vss  nmos_slvt  l=120n nfin=2    $ 1 uA constant-gm reference, long for flicker
Nvoff    iv2i   stby   vss    vss  nmos_lvt   l=20n  nfin=1    $ takes the reference and stops both tails in standby
Ntailp   srcp   iv2i   vss    vss  nmos_slvt  l=120n nfin=20   $ 10 uA, SLVT for headroom at ss and -40 C
Ntailn   srcn   iv2i   vss    vss  nmos_slvt  l=120n nfin=20   $ 10 uA
Nvinp    idac   g1     srcp   vss  nmos_lvt   l=60n  nfin=20   $ constant-gm unit density
Nvinn    vmir   g2     srcn   vss  nmos_lvt   l=60n  nfin=20   $ matches the vctrl side
Rdegen   srcp   srcn   {18k*res_scale}
Nmirin   vmir   vmir   vdd    vdd  pmos_lvt   l=120n nfin=20   $ long for flicker, its noise reaches the sum
Nmirout  idac   vmir   vdd    vdd  pmos_lvt   l=120n nfin=20   $ matches Nmirin

* -----------------------------------------------------------------------------
* Summing node
* -----------------------------------------------------------------------------
* The DAC sinks its current from idac, which is the summing diode's node and
* pbias itself. There is no hold in standby. The cut branches let pbias rise
* and nbias fall, which turns the stage heads and tails off, and the diodes
* set both levels again at wake.
Npsum    idac   idac   vdd    vdd  pmos_slvt  l=40n nfin=88    $ pbias diode, sets the stage head ratios
Vpbias   idac   pbias  0                                    $ the summing node is pbias
Nncopy   nbias  idac   vdd    vdd  pmos_slvt  l=40n nfin=88    $ copies the sum
Nnbias   nbias  nbias  vss    vss  nmos_slvt  l=40n nfin=68    $ nbias diode, sets the stage tail ratios

* wire loads
Cw1      stbyb  vss    {wire_cap}
Cw2      nbfilt vss    {wire_cap}
Cw3      nbsw   vss    {wire_cap}
Cw4      srcp   vss    {wire_cap}
Cw5      srcn   vss    {wire_cap}
Cw6      vmir   vss    {wire_cap}
Cw7      idac   vss    {wire_cap}
Cw8      nbias  vss    {wire_cap}
Cw9      fpg    vss    {wire_cap}
Cw10     g1     vss    {wire_cap}
Cw11     g2     vss    {wire_cap}
.ends ring_bias
