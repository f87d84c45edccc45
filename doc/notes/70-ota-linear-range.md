# 70 OTA resistor linear over tens of millivolts only

**Symptom.** With the real bias cell feeding it, the former OTA resistor (an SLVT 20 nm pair on a 1.6 uA tail) gave R = 39.6 kOhm at tt, but its slope resistance rose by 93 % with out 60 mV above vref and by 132 % at 60 mV below. A 2.3 fC pump pulse lifts vctrl by about 57 mV on the 40 fF ripple capacitor, so the proportional path compressed within a single 100 ps pulse.

**Cause.** A pair in weak inversion has Gm = Itail / (2 n VT). A 1.6 uA tail sets R near 40 kOhm on its own, and the output current is a tanh of the input with a range of about 2 n VT, near 65 mV at 25 C.

**Fix.** The pair is now degenerated, so R = 1/gm + Rdeg. Each side carries 2 uA from a common 4 uA tail and has 22 kOhm to the tail, and 1/gm is about 21 kOhm at tt. A common tail was chosen over two tails with one resistor between the sources, because its noise cancels (note 72).

The tail needs headroom that the pair does not leave. At ss and -40 C an LVT device at the constant-gm density needs 0.30 V of gate drive, so with its gate at vdd/2 = 0.3325 V its source sits 35 mV above ground. Two matched PMOS followers (SLVT, 12 fins, 3 uA) now lift vref and out by 0.09 V at ss to 0.18 V at -40 C. That leaves at least 0.12 V on the tail node (at ss) and keeps the follower sources 0.15 V below vdd at ss and -40 C.

The slope resistance and the pulse test of the OTA bench at the corners and crossings are listed in the following table.

| Corner | R (kOhm) | slope R at +60 mV (%) | slope R at -60 mV (%) | pulse area error, up / down (%) |
|---|---|---|---|---|
| tt, 0.7 V, 25 C | 42.79 | +4.5 | +5.7 | 0.44 / 0.98 |
| ss, 0.665 V, 125 C | 50.11 | +1.6 | +6.3 | -0.24 / 0.67 |
| ff, 0.735 V, -40 C | 35.95 | +7.3 | +8.8 | 0.91 / 0.25 |
| ss, 0.665 V, -40 C | 50.60 | +9.0 | +8.9 | 0.16 / 0.28 |
| ff, 0.665 V, 125 C | 36.36 | +1.7 | +5.7 | 0.00 / 0.87 |

The pulse test drives the transistor pump at trim 15 through kit inverters for about 110 ps of up and, 20 ns later, of down, which delivers 2.1 to 2.8 fC. The area under vctrl - vref over ten time constants is compared with Q x R, where Q is integrated from the pump's output current and R is the DC slope between -0.5 and +0.5 uA of the same run.

**Run.** benches/ota_resistor.sp through `signoff sim` at tt, ss and ff and at the two crossings (`--at temp=-40 --at vdd=0.665` at ss, `--at temp=125 --at vdd=0.665` at ff). The former cell was swept by hand with the same bias cell and the same ±0.5 uA and ±60 mV measures.
