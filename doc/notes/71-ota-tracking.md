# 71 Loop resistor not tracking the bias resistor

**Symptom.** The OTA pair was SLVT at 20 nm, the vctrl-to-current pair of the ring bias SLVT at 40 nm and the constant-gm unit device of the bias cell LVT at 60 nm, each at its own current density. The OTA comment claimed that R tracked the bias resistor, which the bias cell did not provide, and fc fell by 27 % from tt to ss.

**Cause.** R x gm cancels the bias resistor only when both devices copy the constant-gm unit device in type, length and current density. A constant-gm core fixes gm x R1 of its own unit device, and a device of another type, length or density drifts from it with process and temperature.

**Fix.** The input pair is now nmos_lvt at l = 60 nm with 4 fins at 2 uA, which is the unit device's 0.5 uA a fin. The tail is mirrored up from iota through a diode that is itself a copy of the unit device, so the density follows the bias current at every corner. The degeneration resistors are of the same kind as the bias resistor R1, so they scale with res_scale like R1. The bias bench reports the unit device current a fin (unit_ua_fin), its gm and gm x R1.

The OTA bench feeds iv2i into a 2-fin nmos_lvt l = 60 nm diode, the vctrl-to-current device of the ring bias at the constant-gm density, and takes gm from two copies with their gates moved by ±1 mV at a drain of vdd/2. Its figures at the corners and crossings are listed in the following table, with the unit device from the bias bench.

| Corner | R (kOhm) | gm, 2 fins (uS) | R x gm | unit device (uA a fin) | gm x R1 of unit device |
|---|---|---|---|---|---|
| tt, 0.7 V, 25 C | 42.79 | 27.84 | 1.191 | 0.499 | 1.303 |
| ss, 0.665 V, 125 C | 50.11 | 24.44 | 1.224 | 0.600 | 1.314 |
| ff, 0.735 V, -40 C | 35.95 | 33.23 | 1.195 | 0.459 | 1.318 |
| ss, 0.665 V, -40 C | 50.60 | 22.93 | 1.160 | 0.332 | 1.248 |
| ff, 0.665 V, 125 C | 36.36 | 34.17 | 1.243 | 0.804 | 1.348 |

R x gm stays within -2.6 % and +4.4 % of tt. What remains follows gm x R1 of the unit device itself, because the degeneration resistor scales with R1 while 1/gm scales with R1 only through the constant-gm law.

**Run.** benches/ota_resistor.sp and benches/bias.sp through `signoff sim` at tt, ss and ff and at the two crossings.
