# 21 Sampler offset from the aperture delay

**Symptom.** With fb compared against a fixed vdd/2 threshold, benches/sampler.sp gave offset_ps = 8.95 at tt. The decision flipped with fb 9 ps after ref at the pins, so an fb edge up to 9 ps late was still called early. The lock point of the integral path would move by the same amount.

**Cause.** A StrongARM decides once its tail conducts and the pair has integrated some charge. That instant lies several picoseconds after ref crosses vdd/2, so a threshold comparison samples fb late. The delay also moves with corner and slope, so a fixed skew in the fb path cannot cancel it.

**Fix.** The second input of the pair is now ref itself. While both edges ramp the pair sees the slope times the skew, so the decision flips at zero skew however late the tail turns on. The vdd/2 divider and its capacitors were removed. This left offset_ps = 0.91, because ref also drives the tail and the precharge devices and so ramps more slowly than fb. Dummy gates on fb (Ndm1, Ndm2) copy that load, and the offset fell to 0.05 ps.

**Run.** benches/sampler.sp at tt in plain ngspice, before and after each change.
