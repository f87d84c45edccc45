# 13 Oscillator bench operating point at -40 C

**Symptom.** The vco bench at ff stopped in band 7 at DAC 4095 with "does not oscillate". The log showed that every stepping method had failed and the transient stopped at the initial point with "trouble with node iband".

**Cause.** The bench without the ring still failed, the bench without the DAC converged, and the DAC alone with its output held converged. The OSDI transistors have no Newton voltage limiting, so from a start at zero the summing node and the bias diodes swung far enough at -40 C to reach NaN.

**Fix.** The bench sets .nodeset values near the bias levels on iband, iv2i, idacbias, isum, pbias and nbias. The solution then converged in under 2000 iterations at the same corner and code. The bench also stops with an error when no run of up to eight times the expected length gives the edges it measures, so a failed run is never reported with an old value.

**Run.** benches/vco.sp at ff, band 7, DAC 4095, in plain ngspice with the ring or the DAC removed in turn.
