# 72 Noise of the degenerated OTA

**Symptom.** The first degenerated cut had two 3 uA tails with 60 kOhm between the pair's sources and plain PMOS mirror loads. Its .noise of v(out, vref) at 1 MHz was 66.6 nV/sqrt(Hz) at tt, against 35.3 nV/sqrt(Hz) for the former cell under the same bias. The largest sources were the degeneration resistor (30.5), each load (29.6) and each tail (25.0 nV/sqrt(Hz)).

**Cause.** With two tails, each tail's noise current reaches the output almost in full, since it can only return through the other side. The loads carry the full side current, and their noise current meets the output at R, so it grows with the tail. The degeneration resistor adds 4kT x 2 Rdeg at the input, which a plain pair does not have.

**Fix.** One tail is now common to both sides with 22 kOhm in each source, so its noise is common mode and cancels in the mirror. Each side carries 2 uA instead of 3 uA, and the loads are SLVT at 1.5 uA a fin on 25 kOhm source resistors, which lowers their gm. The first cut is also why the tail stayed at 4 uA, as the table in note 70 shows that 4 uA already holds the slope resistance within 10 % over ±60 mV.

The output noise at 1 MHz is listed in the following table. It is taken between out and vref, because the ring bias compares the two and the noise of the vref divider is common to both.

| Corner | this cell (nV/sqrt(Hz)) | former cell (nV/sqrt(Hz)) |
|---|---|---|
| tt, 0.7 V, 25 C | 48.6 | 35.3 |
| ss, 0.665 V, 125 C | 59.7 | 43.4 |
| ff, 0.735 V, -40 C | 39.9 | 28.9 |
| ss, 0.665 V, -40 C | 46.7 | 33.9 |
| ff, 0.665 V, 125 C | 51.8 | 37.9 |

The cell stays about 1.4 times noisier than the former one in amplitude. That is the cost of the linear range, since an ideal 43 kOhm resistor alone gives 26.7 nV/sqrt(Hz) and a degenerated pair cannot go below about twice its power.

**Run.** Scratch .noise runs of each cut at tt and ss with the real bias cell, then benches/ota_resistor.sp through `signoff sim` at the corners and crossings. The former cell's figures come from the scratch runs.
