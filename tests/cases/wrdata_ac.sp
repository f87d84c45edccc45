wrdata test input: RC low-pass response written by ngspice
* =============================================================================
* wrdata_ac.sp    complex ac columns for the wrdata reader tests
* =============================================================================
Vin   in  0 dc 0 ac 1
R1    in  a 1k
C1    a   0 10f

* Writes wrdata_ac.dat, the input of the wrdata reader tests (make cases).
.control
set wr_singlescale
set wr_vecnames
ac dec 1 100meg 1t
wrdata wrdata_ac.dat v(a)
.endc
.end
