* =============================================================================
* ring_bias.sp    ring stage bias from base, DAC and vctrl currents
* =============================================================================
.subckt ring_bias vctrl vref idac iband iv2i stby pbias nbias vdd vss

* standby control
Nstbyp   stbyb  stby   vdd    vdd  pmos_lvt   l=20n nfin=1     $ static level only
Nstbyn   stbyb  stby   vss    vss  nmos_lvt   l=20n nfin=1     $ static level only

* base current
* The 2 uA reference is filtered at 80 kHz before it is mirrored up 22 times,
* so its noise does not reach the ring. The standby switch sits in the drain
* to leave the filter charged.
Nbase    iband  iband  vss    vss  nmos_lvt   l=100n nfin=1    $ long and narrow for low gm/Id
Rbase    iband  nbfilt {1meg*res_scale}
Cbase    nbfilt vss    {2p*cap_scale}
Nbmirror nbsw   nbfilt vss    vss  nmos_lvt   l=100n nfin=22   $ 44 uA base current
Nbcut    idac   stbyb  nbsw   vss  nmos_lvt   l=20n nfin=8     $ under 10 mV at 44 uA

* vctrl to current
Nv2i     iv2i   iv2i   vss    vss  nmos_lvt   l=40n nfin=1     $ 1 uA constant-gm reference
Nvtail   vtsw   iv2i   vss    vss  nmos_lvt   l=40n nfin=4     $ 4 uA tail
Nvcut    vtail  stbyb  vtsw   vss  nmos_lvt   l=20n nfin=2     $ standby cut
Nvinp    idac   vctrl  vtail  vss  nmos_slvt  l=40n nfin=4     $ weak inversion, about 26 uS into the sum
Nvinn    vdd    vref   vtail  vss  nmos_slvt  l=40n nfin=4     $ matches the vctrl side

* summing node
* The DAC sinks its current from idac, which is the summing diode's node.
Npsum    idac   idac   vdd    vdd  pmos_slvt  l=40n nfin=32    $ quarter of a stage head
Nncopy   nbdiode idac  vdd    vdd  pmos_slvt  l=40n nfin=32    $ copies the sum
Nnbias   nbdiode nbdiode vss  vss  nmos_slvt  l=40n nfin=24    $ quarter of a stage tail

* bias hold
* In standby the branches above are cut and the pass gates open, so pbias and
* nbias keep their levels on the hold capacitors and the stage gates.
Nholdpn  pbias  stbyb  idac   vss  nmos_lvt   l=20n nfin=4     $ passes a low pbias
Nholdpp  pbias  stby   idac   vdd  pmos_lvt   l=20n nfin=4     $ completes the pass gate
Nholdnn  nbias  stbyb  nbdiode vss nmos_lvt   l=20n nfin=4     $ completes the pass gate
Nholdnp  nbias  stby   nbdiode vdd pmos_lvt   l=20n nfin=4     $ passes a high nbias
Choldp   pbias  vdd    {100f*cap_scale}
Choldn   nbias  vss    {100f*cap_scale}

* wire loads
Cw1      stbyb  vss    {wire_cap}
Cw2      nbfilt vss    {wire_cap}
Cw3      nbsw   vss    {wire_cap}
Cw4      vtsw   vss    {wire_cap}
Cw5      vtail  vss    {wire_cap}
Cw6      idac   vss    {wire_cap}
Cw7      nbdiode vss   {wire_cap}
Cw8      pbias  vss    {wire_cap}
Cw9      nbias  vss    {wire_cap}
.ends ring_bias
