# 94 OTA tail fault inside the bandwidth row

**Symptom.** With tests/cases/ota_tail_doubled.patch applied to a copy, the model bench at tt gave 9.22 MHz at ratio 10 and 9.60 MHz at ratio 20, inside the 8 to 16 MHz rows. The fault is therefore not caught by spec:bandwidth_n10 or spec:bandwidth_n20.

**Cause.** The loop resistor is a degenerated pair, so R = 1/gm + Rdeg with Rdeg = 22 kOhm. Doubling the tail raises gm of the input pair by about 1.45 and moves only the 1/gm part (20.7 to 14.1 kOhm). R fell from 42.7 to 36.1 kOhm (x0.85). The trim does not make up for R, because the gain count measures K_dac only.

**Fix.** None in the product, since the degeneration gives the OTA its linear range and a design is not weakened to catch a fault. The tail patch stays as a listed miss. tests/cases/ota_degeneration_decade.patch cuts both degeneration resistors to 2.2 kOhm, which moves R to 22.1 kOhm and the bandwidths to 6.03 and 6.22 MHz, out of the rows.

With the ring of 7c61345 merged and GAIN_TARGET 667, the tail patch gave 9.38 and 8.95 MHz (R 36.1 kOhm), still inside the rows, and the degeneration patch gave 6.54 and 6.24 MHz with margins of 46.8 and 47.3 deg (R 22.1 kOhm), which fails the bandwidth and margin rows.

**Run.** `signoff sim signoff/dev-model.toml model --corner tt --at wire_cap=1.5e-16` on copies with each patch applied, first of c84ebe9 and then of the merged state that was committed with the new records.
