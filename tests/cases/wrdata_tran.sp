wrdata test input: RC step written by ngspice
* =============================================================================
* wrdata_tran.sp    transient columns for the wrdata reader tests
* =============================================================================
Vdd   vdd 0 0.7
Rdd   vdd 0 1k
Vin   in  0 pwl(0 0 10p 0 15p 0.7 35p 0.7 40p 0)
R1    in  a 1k
C1    a   0 10f

* Writes wrdata_tran.dat, the input of the wrdata reader tests (make cases).
.control
set wr_singlescale
set wr_vecnames
tran 0.6p 60p 0 5p
wrdata wrdata_tran.dat v(a) v(in) i(vdd)
.endc
.end
