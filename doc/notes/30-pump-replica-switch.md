# 30 Up mirror replica switch in the wrong branch

**Symptom.** The charge pump bench at tt gave an up current of 26.9 uA against a down current of 16.0 uA at trim 8, with out held at 0.35 V.

**Cause.** The PMOS that stands in for the up steering switch was placed between vdd and the source of the up mirror diode. Its 30 mV drop lowered the diode's source-gate voltage, and the up source, whose own source is at vdd, ran with 30 mV more gate drive. In weak inversion that is a factor of about 1.6.

**Fix.** The replica switch was moved into the drain of the diode, inside the diode connection, so it matches the steering switch in the up source's drain. The same run then gave 16.8 uA up and 16.0 uA down.

**Run.** Charge pump bench, by hand with ngspice at tt (TT models, 0.7 V, 25 C).
