# 270 vco bench stopped at ff on the scaled ring bias and DAC

**Symptom.** In the sign-off run of f7e180a the vco bench gave no figure at ff (0.735 V, -40 C). Its third transient (bands 0 to 3 with the DAC at full scale) stopped at 6.374 ns, 24 ps after the change to band 2, with "Timestep too small ... trouble with node xbias.gng", so range_low, range_high and band_overlap were not measured there.

**Cause.** Numerical. The stop fell at the same time with gear in place of trap, with rshunt, gmin, vntol, abstol, reltol, itl4 and KLU changed in turn, and with a 7.5 ps step. xbias.gng, iv2i, iband and isum held their levels to 0.1 mV up to the stop. Putting back the bias cell, ring bias, DAC or ring stage of c8d2fe2 one at a time did not remove it, and with all three of bias, ring bias and DAC of c8d2fe2 the run went through. The ring's output was slewing through the band change, and the 7.6 ps step lands a point there that Newton cannot close. The same node stopped the run at ff with the passives at 1.15 before (design note "vco bench at ff with high passives"), where a 5.0 ps step went through.

**Fix.** The full-scale lower run takes 7.0 ps steps in place of 7.6 ps (6.0 and 5.0 ps went through as well). The other three runs keep their steps. The bench then measured 1.2515 to 6.4221 GHz with a smallest overlap of 36.95 % at ff, and 1.4595 to 6.4285 GHz (46.35 %) at tt and 1.8914 to 6.4765 GHz (45.72 %) at ss, where the 7.6 ps step had given the same range and 46.35 % and 45.64 %.

**Run.** Copies of the third transient of the ff run deck of f7e180a in plain ngspice with each change above (about 40 s of CPU each), then `signoff sim signoff/gorelock.toml vco --corner C -j 1` at tt, ss and ff on the tree of f861dfe.
