* =============================================================================
* pfd.sp    tri-state phase-frequency detector with delayed reset
* =============================================================================
.subckt pfd ref fb clr up upb dn dnb vdd vss

* -----------------------------------------------------------------------------
* Reference flop
* -----------------------------------------------------------------------------
* xr precharges while ref is low and only reset pulls it down. yr falls on the
* rising edge of ref. A weak keeper holds yr high while idle, but while up is
* asserted yr is held low by its own charge, which lasts several nanoseconds
* at 125 C.
Nra    ra     rst    vdd    vdd  pmos_lvt  l=20n nfin=2    $ precharge stack
Nrb    xr     ref    ra     vdd  pmos_lvt  l=20n nfin=2    $ precharge stack
Nrc    xr     rst    vss    vss  nmos_lvt  l=20n nfin=2    $ fast reset of xr
Nrd    yr     xr     vdd    vdd  pmos_lvt  l=20n nfin=2    $ fast release of up
Nre    yr     ref    rc     vss  nmos_lvt  l=20n nfin=3    $ evaluate stack, outruns the keeper
Nrf    rc     xr     vss    vss  nmos_lvt  l=20n nfin=3    $ evaluate stack, outruns the keeper
Nrk    yr     qr     vdd    vdd  pmos_rvt  l=40n nfin=1    $ weak keeper against leakage at 125 C
Nrqp   qr     yr     vdd    vdd  pmos_lvt  l=20n nfin=3    $ drives the output pair
Nrqn   qr     yr     vss    vss  nmos_lvt  l=20n nfin=3    $ drives the output pair

* -----------------------------------------------------------------------------
* Feedback flop
* -----------------------------------------------------------------------------
Nfa    fa     rst    vdd    vdd  pmos_lvt  l=20n nfin=2    $ precharge stack
Nfb    xf     fb     fa     vdd  pmos_lvt  l=20n nfin=2    $ precharge stack
Nfc    xf     rst    vss    vss  nmos_lvt  l=20n nfin=2    $ fast reset of xf
Nfd    yf     xf     vdd    vdd  pmos_lvt  l=20n nfin=2    $ fast release of dn
Nfe    yf     fb     fc     vss  nmos_lvt  l=20n nfin=3    $ evaluate stack, outruns the keeper
Nff    fc     xf     vss    vss  nmos_lvt  l=20n nfin=3    $ evaluate stack, outruns the keeper
Nfk    yf     qf     vdd    vdd  pmos_rvt  l=40n nfin=1    $ weak keeper against leakage at 125 C
Nfqp   qf     yf     vdd    vdd  pmos_lvt  l=20n nfin=3    $ drives the output pair
Nfqn   qf     yf     vss    vss  nmos_lvt  l=20n nfin=3    $ drives the output pair

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* rst is the NOR of the two y nodes (up and dn both high) behind an inverter
* and a NAND with the inverted clear. The two stages stretch the overlap past
* the pump switch turn-on, which removes the dead zone. The series PMOS are
* split into two stacks in opposite order, so that yr and yf see the same load
* and the same place in the stack.
Nrn1   nor1   yr     vdd    vdd  pmos_lvt  l=20n nfin=2    $ half of the series pair
Nrn2   nrst   yf     nor1   vdd  pmos_lvt  l=20n nfin=2    $ half of the series pair
Nrn5   nor2   yf     vdd    vdd  pmos_lvt  l=20n nfin=2    $ mirror stack of Nrn1
Nrn6   nrst   yr     nor2   vdd  pmos_lvt  l=20n nfin=2    $ mirror stack of Nrn2
Nrn3   nrst   yr     vss    vss  nmos_lvt  l=20n nfin=1    $ parallel NMOS, minimum
Nrn4   nrst   yf     vss    vss  nmos_lvt  l=20n nfin=1    $ parallel NMOS, minimum
Nd1p   rstd   nrst   vdd    vdd  pmos_lvt  l=20n nfin=1    $ delay stage
Nd1n   rstd   nrst   vss    vss  nmos_lvt  l=20n nfin=1    $ delay stage
Nd2p   rst    rstd   vdd    vdd  pmos_lvt  l=20n nfin=2    $ drives four reset gates
Nd2n   rst    rstd   nand1  vss  nmos_lvt  l=20n nfin=3    $ stacked, 3 and 6 fins match the former 2
Nd2s   nand1  clrb   vss    vss  nmos_lvt  l=20n nfin=6    $ stacked, always on while clr is low

* -----------------------------------------------------------------------------
* Clear
* -----------------------------------------------------------------------------
* clr holds rst high and both flops reset. It is released while ref is high
* after a divider release, so the reference flop waits for the next ref edge
* and the first fb edge sets dn.
Ncip   clrb   clr    vdd    vdd  pmos_lvt  l=20n nfin=1    $ static control, minimum
Ncin   clrb   clr    vss    vss  nmos_lvt  l=20n nfin=1    $ static control, minimum
Nd2c   rst    clrb   vdd    vdd  pmos_lvt  l=20n nfin=1    $ holds rst only, minimum

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* The true outputs pass through an always-on transmission gate so that their
* delay matches the inverter that makes the complements.
Nuip   upb    qr     vdd    vdd  pmos_lvt  l=20n nfin=4    $ drives a 12-fin pump switch
Nuin   upb    qr     vss    vss  nmos_lvt  l=20n nfin=4    $ drives a 12-fin pump switch
Nutp   up     vss    qr     vdd  pmos_lvt  l=20n nfin=4    $ delay match to the complement
Nutn   up     vdd    qr     vss  nmos_lvt  l=20n nfin=4    $ delay match to the complement
Ndip   dnb    qf     vdd    vdd  pmos_lvt  l=20n nfin=4    $ drives a 12-fin pump switch
Ndin   dnb    qf     vss    vss  nmos_lvt  l=20n nfin=4    $ drives a 12-fin pump switch
Ndtp   dn     vss    qf     vdd  pmos_lvt  l=20n nfin=4    $ delay match to the complement
Ndtn   dn     vdd    qf     vss  nmos_lvt  l=20n nfin=4    $ delay match to the complement

* wire loads
Cw1    ra     vss  {wire_cap}
Cw2    xr     vss  {wire_cap}
Cw3    yr     vss  {wire_cap}
Cw4    rc     vss  {wire_cap}
Cw5    qr     vss  {wire_cap}
Cw6    fa     vss  {wire_cap}
Cw7    xf     vss  {wire_cap}
Cw8    yf     vss  {wire_cap}
Cw9    fc     vss  {wire_cap}
Cw10   qf     vss  {wire_cap}
Cw11   nor1   vss  {wire_cap}
Cw19   nor2   vss  {wire_cap}
Cw12   nrst   vss  {wire_cap}
Cw13   rstd   vss  {wire_cap}
Cw14   rst    vss  {wire_cap}
Cw15   up     vss  {wire_cap}
Cw16   upb    vss  {wire_cap}
Cw17   dn     vss  {wire_cap}
Cw18   dnb    vss  {wire_cap}
Cw20   clrb   vss  {wire_cap}
Cw21   nand1  vss  {wire_cap}
.ends
