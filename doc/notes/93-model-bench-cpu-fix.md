# 93 Model bench CPU within 3.5 minutes a corner

**Symptom.** The model bench took 210 s of CPU at tt (note 77), 159 s of it in the oscillator fit, against 3.5 minutes a corner. It runs at tt, ss and ff in CI. The oscillator fit needs more runs wherever the first guess lands in another band than the one DR-1 picks, and with the next ring at ss it made three runs for ratio 10 alone.

**Cause.** The windows held five periods of outp, which is 2.6 ns at 2.5 GHz, and every run waited 2.4 settling time constants and at least 1.2 ns before its window. The second code of a band was placed 256 codes from the first, whatever the target, so a guess far from the target cost a third run. The first run sat at code 2048, which lies less than 256 codes from many lock codes, so it could not serve as the far end of K_dac.

**Fix.** These changes were made in gorelock.fit.
1. Each frequency is fitted to the rising edges of both outp and outn, each output with its own count offset. A window needs two periods, and at least 1 ns, and starts 1.8 time constants and at least 0.8 ns into its run. Falling edges are not used, because their offset from the rising edges drifts while the bias settles.
2. The first run sits at a common code about 1024 codes from the predicted lock codes, so that its point in a band is the far end of K_dac and each ratio needs one more run when the band holds.
3. The first guess uses a band table for the corner of the run (tt, ss or ff) and falls back to tt's.
4. A band without a far point gets its second code where the scaled nominal slope puts the target, at least 256 codes from the first.

The shorter fits cost accuracy. Against 9 ns runs at tt (band 2 near 2.52 GHz and band 6 near 5.0 GHz), windows of 1.0 to 1.6 ns gave the settled frequency within 40 to 100 ppm, and a 10 % error in the fitted time constant moves it by up to 300 ppm. K_dac is a chord over about 1024 codes, which is close to what the logic's gain count measures over GAIN_DELTA.

**Run.** `signoff sim signoff/dev-model.toml model --corner tt --at wire_cap=1.5e-16` with the committed ring of c84ebe9 gave 109 s of CPU, with bandwidths of 10.74 and 11.22 MHz and margins of 67.5 and 67.4 deg at ratios 10 and 20. With the ring of 7c61345 merged and the band tables of the new records, the same command at each corner gave the CPU below. The machine ran about eight other ngspice jobs at the time. An earlier tt run of oscillator decks of the same lengths took 89 s of oscillator CPU on a quieter machine against 131 s here, so the figures move by about half with the load.

| Corner | Oscillator (s) | Divider (s) | Pump (s) | Sampler (s) | OTA and pulse (s) | Python (s) | Total (s) |
|---|---|---|---|---|---|---|---|
| tt | 130.8 | 23.3 | 10.6 | 7.9 | 7.3 | 5.0 | 185.2 |
| ss | 128.9 | 24.2 | 7.1 | 8.4 | 7.6 | 4.8 | 181.1 |
| ff | 141.4 | 22.8 | 11.7 | 8.5 | 8.5 | 4.8 | 197.8 |
