# 20 Compensated reference core with two operating points

**Symptom.** The first compensated reference was a second beta multiplier with a resistor across its unit diode. A `.dc temp` sweep from -40 to 125 C at tt gave 0.28 uA falling with temperature for a 400 kOhm shunt and 3.8 uA rising with temperature for 700 kOhm. No shunt value gave a flat current near 1 uA.

**Cause.** The shunt takes the diode current away. Below a certain shunt value the loop settles at a second point where the diode is almost off and the current is set by the shunt alone, and above it the core behaves as a plain PTAT source. The crossover is steep, so the slope cannot be set by the shunt.

**Fix.** The CTAT current now comes from a separate self-biased branch (Ncm1, Ncm2, R3) that holds the gate voltage of Ncm1 across R3. It is started by a small current from the constant-gm core. Each compensated output is one CTAT unit in parallel with a quarter PTAT unit (two single-fin devices in series on the constant-gm gate). With R3 = 350 kOhm the tt sweep gives ipump 1.004 to 1.021 uA over -40 to 125 C.

**Run.** Scratch `.dc temp -40 125` sweeps of cells/bias.sp at tt with the consumer diodes of benches/bias.sp.
