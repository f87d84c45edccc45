# 250 Runt pulse read as a full pulse

**Symptom.** outbuf.min_pulse_pct (row out_gate_pulse, at least 40 %) counted only pulses between two crossings of vdd/2. A 20 ps runt to 0.34 V at 0.7 V never crosses 0.35 V, so it was not seen, and a gate sweep that held one still read 50 % and passed. A test of the post script asserted that reading.

**Cause.** The pulse widths come from vdd/2 crossings alone, and nothing looked at the waveform between them.

**Fix.** Each stretch between vdd/2 crossings is searched for an excursion once it has settled below 0.2 vdd (or above 0.8 vdd). A bump that passes 0.2 vdd (or 0.8 vdd from high) and turns back without crossing vdd/2 is a runt and is scored as a pulse of zero width, so the row fails. The largest excursion is printed as largest_excursion_pct with the count as runt_pulses. The first period of each gate run is left out, because the deck starts from zero with uic and the output moves by 8 % of vdd there at tt before the drivers settle.

The tt run gave the following figures, first with every point and then with the first period left out, on the same gate files.

| Figure | All points | First period left out |
|---|---|---|
| min_pulse_pct | 49.767 | 49.767 |
| pulses_checked | 208 | 208 |
| runt_pulses | 0 | 0 |
| largest_excursion_pct | 8.003 | 0.126 |

**Run.** `signoff sim signoff/gorelock.toml outbuf --corner tt -j 1 --out build/h5/outbuf_tt` on the schematic at 29b78f1 with the runt check of 33b6872 less its first-period rule (75 CPU-s), then the post script of 33b6872 again on its folder with SIGNOFF_DIR set.
