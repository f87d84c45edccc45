* =============================================================================
* ring_bias.sp    ring stage bias from base, DAC and vctrl currents
* =============================================================================
.subckt ring_bias vctrl vref idac iband iv2i stby pbias nbias vdd vss

* standby control
Nstbyp   stbyb  stby   vdd    vdd  pmos_lvt   l=20n nfin=1     $ static level only
Nstbyn   stbyb  stby   vss    vss  nmos_lvt   l=20n nfin=1     $ static level only

* base current
* The 2 uA reference is filtered at 80 kHz before it is mirrored up 14 times,
* so its noise does not reach the ring. The standby switch sits in the drain
* to leave the filter charged.
Nbase    iband  iband  vss    vss  nmos_lvt   l=100n nfin=1    $ long and narrow for low gm/Id
Rbase    iband  nbfilt {1meg*res_scale}
Cbase    nbfilt vss    {2p*cap_scale}
Nbmirror nbsw   nbfilt vss    vss  nmos_lvt   l=100n nfin=14   $ 28 uA base current, DAC full scale is 57 % of it
Nbcut    idac   stbyb  nbsw   vss  nmos_lvt   l=20n nfin=8     $ under 10 mV at 28 uA

* -----------------------------------------------------------------------------
* vctrl to current
* -----------------------------------------------------------------------------
* The input pair is the constant-gm unit device (LVT, 60 nm, 0.5 uA a fin)
* and Rdegen is of the bias resistor's kind (1.75 R1), so the gain scales as
* 1/R1 and cancels the loop resistor's R1. gm x Rdegen/2 is about 2.2, for
* a mean gain out to vref +-100 mV close to the centre gain. The
* vref side returns its current to the sum through Nmirout, so the pair adds
* no standing current and the tail noise cancels.
Nv2i     iv2i   iv2i   vss    vss  nmos_slvt  l=120n nfin=2    $ 1 uA constant-gm reference, long for flicker
Nvoff    iv2i   stby   vss    vss  nmos_lvt   l=20n nfin=1     $ takes the reference and stops both tails in standby
Ntailp   srcp   iv2i   vss    vss  nmos_slvt  l=120n nfin=5    $ 2.5 uA, SLVT for headroom at ss and -40 C
Ntailn   srcn   iv2i   vss    vss  nmos_slvt  l=120n nfin=5    $ 2.5 uA
Nvinp    idac   vctrl  srcp   vss  nmos_lvt   l=60n  nfin=5    $ constant-gm unit density
Nvinn    vmir   vref   srcn   vss  nmos_lvt   l=60n  nfin=5    $ matches the vctrl side
Rdegen   srcp   srcn   {84k*res_scale}
Nmirin   vmir   vmir   vdd    vdd  pmos_lvt   l=120n nfin=5    $ long for flicker, its noise reaches the sum
Nmirout  idac   vmir   vdd    vdd  pmos_lvt   l=120n nfin=5    $ matches Nmirin

* -----------------------------------------------------------------------------
* Summing node
* -----------------------------------------------------------------------------
* The DAC sinks its current from idac, which is the summing diode's node.
Npsum    idac   idac   vdd    vdd  pmos_slvt  l=40n nfin=22    $ pbias diode, sets the stage head ratios
Nncopy   nbdiode idac  vdd    vdd  pmos_slvt  l=40n nfin=22    $ copies the sum
Nnbias   nbdiode nbdiode vss  vss  nmos_slvt  l=40n nfin=17    $ nbias diode, sets the stage tail ratios

* bias hold
* In standby the branches above are cut and the pass gates open, so pbias and
* nbias keep their levels on the hold capacitors and the stage gates.
Nholdpn  pbias  stbyb  idac   vss  nmos_lvt   l=20n nfin=16    $ passes a low pbias
Nholdpp  pbias  stby   idac   vdd  pmos_lvt   l=20n nfin=16    $ completes the pass gate
Nholdnn  nbias  stbyb  nbdiode vss nmos_lvt   l=20n nfin=16    $ completes the pass gate
Nholdnp  nbias  stby   nbdiode vdd pmos_lvt   l=20n nfin=16    $ passes a high nbias
Choldp   pbias  vdd    {100f*cap_scale}
Choldn   nbias  vss    {100f*cap_scale}

* wire loads
Cw1      stbyb  vss    {wire_cap}
Cw2      nbfilt vss    {wire_cap}
Cw3      nbsw   vss    {wire_cap}
Cw4      srcp   vss    {wire_cap}
Cw5      srcn   vss    {wire_cap}
Cw6      vmir   vss    {wire_cap}
Cw7      idac   vss    {wire_cap}
Cw8      nbdiode vss   {wire_cap}
Cw9      pbias  vss    {wire_cap}
Cw10     nbias  vss    {wire_cap}
.ends ring_bias
