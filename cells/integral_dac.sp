* =============================================================================
* integral_dac.sp    12-bit segmented current DAC into the ring bias
* =============================================================================
.subckt integral_dac dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ en ibias iout vdd vss

* bias and filter
* Every source device runs at the diode's density of 11 nA a fin, so the
* LSB is ibias/90 and full scale is 45 uA. The pass device opens with en at
* 0 so that the filter capacitor holds the gate voltage through standby.
Ndiode   ibias  ibias  vss    vss  nmos_lvt   l=60n nfin=90    $ 1 uA in, one LSB a fin
Nhold    ibias  en     nfilt  vss  nmos_lvt   l=20n nfin=1     $ carries no DC current
Rfilt    nfilt  ngate  {2meg*res_scale}
Cfilt    ngate  vss    {1p*cap_scale}

* output enable
Nenable  iout   en     dsum   vss  nmos_slvt  l=20n nfin=8     $ 45 uA with under 20 mV drop

* row and column decode
* Element 4p+q is on when row p+1 is on, or row p and column q are both on.
* The rows and columns are thermometer codes of dac11..dac10 and dac9..dac8,
* so a series pair never floats beside a conducting parallel switch.
Nr1p1    r1s    dac11  vdd    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nr1p2    r1b    dac10  r1s    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nr1n1    r1b    dac11  vss    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nr1n2    r1b    dac10  vss    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nr1ip    row1   r1b    vdd    vdd  pmos_lvt   l=20n nfin=1    $ drives three switch gates
Nr1in    row1   r1b    vss    vss  nmos_lvt   l=20n nfin=1    $ drives three switch gates
Nr3p1    r3b    dac11  vdd    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nr3p2    r3b    dac10  vdd    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nr3n1    r3b    dac11  r3s    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nr3n2    r3s    dac10  vss    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nr3ip    row3   r3b    vdd    vdd  pmos_lvt   l=20n nfin=1    $ drives three switch gates
Nr3in    row3   r3b    vss    vss  nmos_lvt   l=20n nfin=1    $ drives three switch gates
Nc1p1    c1s    dac9   vdd    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nc1p2    c1b    dac8   c1s    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nc1n1    c1b    dac9   vss    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nc1n2    c1b    dac8   vss    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nc1ip    col1   c1b    vdd    vdd  pmos_lvt   l=20n nfin=1    $ drives three switch gates
Nc1in    col1   c1b    vss    vss  nmos_lvt   l=20n nfin=1    $ drives three switch gates
Nc3p1    c3b    dac9   vdd    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nc3p2    c3b    dac8   vdd    vdd  pmos_lvt   l=20n nfin=1    $ static decode
Nc3n1    c3b    dac9   c3s    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nc3n2    c3s    dac8   vss    vss  nmos_lvt   l=20n nfin=1    $ static decode
Nc3ip    col3   c3b    vdd    vdd  pmos_lvt   l=20n nfin=1    $ drives three switch gates
Nc3in    col3   c3b    vss    vss  nmos_lvt   l=20n nfin=1    $ drives three switch gates

* thermometer section
* The series node of an element whose row is off is held at vss, because a
* node between two off switches stalls the operating point at -40 C.
Nd11ip   d11b   dac11  vdd    vdd  pmos_lvt   l=20n nfin=1     $ drives three pulldown gates
Nd11in   d11b   dac11  vss    vss  nmos_lvt   l=20n nfin=1     $ drives three pulldown gates
Npd5     e5     r1b    vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd6     e6     r1b    vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd7     e7     r1b    vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd9     e9     d11b   vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd10    e10    d11b   vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd11    e11    d11b   vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd13    e13    r3b    vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd14    e14    r3b    vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
Npd15    e15    r3b    vss    vss  nmos_lvt   l=20n nfin=1     $ static level only
* thermometer element 1
Nsw1_1   dsum   row1   st1    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw1_2   dsum   col1   st1    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc1    st1    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 2
Nsw2_1   dsum   row1   st2    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw2_2   dsum   dac9   st2    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc2    st2    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 3
Nsw3_1   dsum   row1   st3    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw3_2   dsum   col3   st3    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc3    st3    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 4
Nsw4_1   dsum   row1   st4    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc4    st4    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 5
Nsw5_1   dsum   dac11  st5    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw5_2   dsum   row1   e5     vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw5_3   e5     col1   st5    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc5    st5    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 6
Nsw6_1   dsum   dac11  st6    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw6_2   dsum   row1   e6     vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw6_3   e6     dac9   st6    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc6    st6    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 7
Nsw7_1   dsum   dac11  st7    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw7_2   dsum   row1   e7     vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw7_3   e7     col3   st7    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc7    st7    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 8
Nsw8_1   dsum   dac11  st8    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc8    st8    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 9
Nsw9_1   dsum   row3   st9    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw9_2   dsum   dac11  e9     vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw9_3   e9     col1   st9    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc9    st9    ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 10
Nsw10_1  dsum   row3   st10   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw10_2  dsum   dac11  e10    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw10_3  e10    dac9   st10   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc10   st10   ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 11
Nsw11_1  dsum   row3   st11   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw11_2  dsum   dac11  e11    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw11_3  e11    col3   st11   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc11   st11   ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 12
Nsw12_1  dsum   row3   st12   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc12   st12   ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 13
Nsw13_1  dsum   row3   e13    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw13_2  e13    col1   st13   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc13   st13   ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 14
Nsw14_1  dsum   row3   e14    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw14_2  e14    dac9   st14   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc14   st14   ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB
* thermometer element 15
Nsw15_1  dsum   row3   e15    vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsw15_2  e15    col3   st15   vss  nmos_rvt   l=20n nfin=2     $ low leakage, drop under 10 mV
Nsrc15   st15   ngate  vss    vss  nmos_lvt   l=60n nfin=256   $ 256 LSB

* binary section
Nbsw7    dsum   dac7   sb7    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc7   sb7    ngate  vss    vss  nmos_lvt   l=60n nfin=128   $ 128 LSB
Nbsw6    dsum   dac6   sb6    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc6   sb6    ngate  vss    vss  nmos_lvt   l=60n nfin=64    $ 64 LSB
Nbsw5    dsum   dac5   sb5    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc5   sb5    ngate  vss    vss  nmos_lvt   l=60n nfin=32    $ 32 LSB
Nbsw4    dsum   dac4   sb4    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc4   sb4    ngate  vss    vss  nmos_lvt   l=60n nfin=16    $ 16 LSB
Nbsw3    dsum   dac3   sb3    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc3   sb3    ngate  vss    vss  nmos_lvt   l=60n nfin=8     $ 8 LSB
Nbsw2    dsum   dac2   sb2    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc2   sb2    ngate  vss    vss  nmos_lvt   l=60n nfin=4     $ 4 LSB
Nbsw1    dsum   dac1   sb1    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc1   sb1    ngate  vss    vss  nmos_lvt   l=60n nfin=2     $ 2 LSB
Nbsw0    dsum   dac0   sb0    vss  nmos_rvt   l=20n nfin=1     $ low leakage, at most 1.4 uA
Nbsrc0   sb0    ngate  vss    vss  nmos_lvt   l=60n nfin=1     $ 1 LSB

* wire loads
Cw1     nfilt   vss  {wire_cap}
Cw2     ngate   vss  {wire_cap}
Cw3     dsum    vss  {wire_cap}
Cw4     r1s     vss  {wire_cap}
Cw5     r1b     vss  {wire_cap}
Cw6     row1    vss  {wire_cap}
Cw7     r3s     vss  {wire_cap}
Cw8     r3b     vss  {wire_cap}
Cw9     row3    vss  {wire_cap}
Cw10    c1s     vss  {wire_cap}
Cw11    c1b     vss  {wire_cap}
Cw12    col1    vss  {wire_cap}
Cw13    c3s     vss  {wire_cap}
Cw14    c3b     vss  {wire_cap}
Cw15    col3    vss  {wire_cap}
Cw16    st1     vss  {wire_cap}
Cw17    st2     vss  {wire_cap}
Cw18    st3     vss  {wire_cap}
Cw19    st4     vss  {wire_cap}
Cw20    st5     vss  {wire_cap}
Cw21    st6     vss  {wire_cap}
Cw22    st7     vss  {wire_cap}
Cw23    st8     vss  {wire_cap}
Cw24    st9     vss  {wire_cap}
Cw25    st10    vss  {wire_cap}
Cw26    st11    vss  {wire_cap}
Cw27    st12    vss  {wire_cap}
Cw28    st13    vss  {wire_cap}
Cw29    st14    vss  {wire_cap}
Cw30    st15    vss  {wire_cap}
Cw31    e5      vss  {wire_cap}
Cw32    e6      vss  {wire_cap}
Cw33    e7      vss  {wire_cap}
Cw34    e9      vss  {wire_cap}
Cw35    e10     vss  {wire_cap}
Cw36    e11     vss  {wire_cap}
Cw37    e13     vss  {wire_cap}
Cw38    e14     vss  {wire_cap}
Cw39    e15     vss  {wire_cap}
Cw40    sb0     vss  {wire_cap}
Cw41    sb1     vss  {wire_cap}
Cw42    sb2     vss  {wire_cap}
Cw43    sb3     vss  {wire_cap}
Cw44    sb4     vss  {wire_cap}
Cw45    sb5     vss  {wire_cap}
Cw46    sb6     vss  {wire_cap}
Cw47    sb7     vss  {wire_cap}
Cw48    iout    vss  {wire_cap}
Cw49    d11b    vss  {wire_cap}
.ends integral_dac
