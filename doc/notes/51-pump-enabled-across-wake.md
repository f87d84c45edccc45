# 51 Pump enabled across wake drove vctrl to the rail

**Symptom.** With the ring held until the preset was loaded, a 20 ns run still gave 6.04 GHz from the preset code 2691 that sets 5.00 GHz, and the first fb edge came 0.7 ns ahead of ref.

**Cause.** After wake the PFD sees ref edges for one reference period before the divider gives its first fb edge, so up stays asserted. The pump delivers 16 uA while the OTA can return only its 5 uA tail, and vctrl ran up to the rail.

**Fix.** cp_en is asserted after the first fb edge, which also clears the PFD, and the OTA has its own enable that is kept asserted so that vctrl stays at vref. The accumulator starts to integrate at the same time. The first fb edge then came 0.7 ps after ref, and 20 ring periods took 4.000 ns.

**Run.** Scratch run of benches/loop_behavioural.sp at tt in plain ngspice, ratio 20, band 4, 20 ns.
