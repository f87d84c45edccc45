* =============================================================================
* out_buffer.sp    glitch-free clock gate and root driver
* =============================================================================
.subckt out_buffer in gate out vdd vss

* -----------------------------------------------------------------------------
* gate retiming
* -----------------------------------------------------------------------------
* Both flops are clocked on the falling edge of in, so the enable only moves
* during the low phase. The second flop resolves a first stage that was caught
* near its edge before the enable reaches the gate. The flops have no reset,
* so after power-up the enable can come up open, and up to two cycles of the
* first ring start can reach out before a low gate is clocked through.
Xclk  vss vdd in    inb             INVx1_ASAP7_75t_R
Xsy1  vss vdd inb   gate  sync1b    DFFHQNx1_ASAP7_75t_R
Xsy2  vss vdd inb   sync1b enable   DFFHQNx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* gate and taper
* -----------------------------------------------------------------------------
Nna1  nand  in     stack vss  nmos_lvt  l=20n nfin=3    $ stacked pair, sized for the first inverter
Nna2  stack enable vss   vss  nmos_lvt  l=20n nfin=3    $ matches Nna1
Npa1  nand  in     vdd   vdd  pmos_lvt  l=20n nfin=2    $ balances the stacked pull-down
Npa2  nand  enable vdd   vdd  pmos_lvt  l=20n nfin=2    $ matches Npa1

Nd1n  drv1  nand   vss   vss  nmos_lvt  l=20n nfin=4    $ fanout about 4 from the gate
Nd1p  drv1  nand   vdd   vdd  pmos_lvt  l=20n nfin=4    $ equal fins give near-equal edges
Nd2n  drv2  drv1   vss   vss  nmos_lvt  l=20n nfin=12   $ fanout 3
Nd2p  drv2  drv1   vdd   vdd  pmos_lvt  l=20n nfin=12   $ equal fins give near-equal edges
Nd3n  out   drv2   vss   vss  nmos_lvt  l=20n nfin=32   $ drives the 20 fF root
Nd3p  out   drv2   vdd   vdd  pmos_lvt  l=20n nfin=32   $ equal fins give near-equal edges

* wire loads
Cw1   inb    vss  {wire_cap}
Cw2   sync1b vss  {wire_cap}
Cw3   enable vss  {wire_cap}
Cw4   stack  vss  {wire_cap}
Cw5   nand   vss  {wire_cap}
Cw6   drv1   vss  {wire_cap}
Cw7   drv2   vss  {wire_cap}
Cw8   out    vss  {wire_cap}
.ends
