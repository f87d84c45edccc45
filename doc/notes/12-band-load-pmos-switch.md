# 12 Band loads lost at the slow corner

**Symptom.** With each band load switched by a single PMOS whose gate took the band bit, band 0 at DAC 0 ran at 3.94 GHz at ss against 2.37 GHz at tt, although every other band and corner moved by less than 15 %.

**Cause.** A PMOS alone passes the low half of the swing poorly. At 0.665 V the load capacitor only followed the output above about one threshold from vss, so most of the load dropped out and its weight depended on the threshold corner.

**Fix.** Each load is switched by a full pass gate. Three inverters in each stage make band2b, band1b and band0b for the NMOS halves. The disabled load keeps its pulldown to vss. The unit load was then resized from 9 fF to 4.5 fF to keep the band ratio near 2.7.

**Run.** benches/vco.sp cut to bands 0 and 7 at DAC 0 and 4095, at tt and ss in plain ngspice, before and after the change.
