# 33 OTA bench measures in ngspice

**Symptom.** The first OTA resistor bench stopped at parse with "Undefined parameter [zlow]". A second version that kept the DC measures in `.meas` lines and the AC run in a control block printed every DC figure a second time as "failed" after the AC analysis.

**Cause.** A `.meas` line cannot use another measure's result as the level of a `when`, and `.meas` lines are evaluated again after every analysis run from a control block, where the DC vectors no longer exist.

**Fix.** All measures of the OTA bench are made in its control block, and the figures are printed with echo. The 10 % impedance point is searched at 0.9 times the impedance at 100 kHz, taken from the same AC run.

**Run.** OTA resistor bench, by hand with ngspice at tt.
