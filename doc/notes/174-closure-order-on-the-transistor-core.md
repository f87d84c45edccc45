# 174 Closure order on the transistor core

**Symptom.** On the whole transistor core at tt, ratio 20, the order of design note "Pump enabled on the edge that releases the divider" (divider released at a reference edge, pump enabled one reference cycle later) still ran the pump up for 3810 ps in the first enabled cycle and 3536 ps in the second, and vctrl rose to 148 mV and then 276 mV above vref. With the pump enabled on the release edge, the first three cycles pumped up for 3811, 3535 and 3203 ps. At ratio 10 the new order pumped up for 69 and 70 ps and kept vctrl within 3.4 mV of vref, where the old order pumped up for 3960 ps and took vctrl to 154 mV.

**Cause.** At ratio 20 the divider's first feedback edge came 3.81 ns after the release edge, 0.2 ns before the next reference edge (about 19 ring periods). The tri-state PFD still held the up state that the release edge had set, so the first fb edge only cleared it. From then on the PFD paired each fb edge with the reference edge before it and saw fb 3.8 ns late instead of 0.2 ns early. At ratio 10 the first fb edge came 4.06 ns after the release, after the next reference edge, and the pairing was right. The logic bench's plant gives the first fb edge a whole N ring periods after the release, after the next reference edge, so it cannot show the wrong pairing. The loop bench's settling and ten-cycle runs hold the reference low until their first fb edge is near, so the PFD is idle when it comes and they do not show it either.

**Fix.** The logic keeps the order of note 172, which removes the pumped release cycle at both ratios. The PFD is held in reset by div_rst across the release edge, so that an early first fb edge sets dn (design note "PFD cleared across the divider release"). With it the first enabled cycle at ratio 20 pumped dn for 190 ps and up for 18 ps (last rows of the table). The wake path releases the divider in the same way and was not run.

**Run.** benches/closure.py of fe07a86 under `signoff sim CONFIG closure --corner tt --at ratio=20 -j 1`, and with `--orders release_first` and `--orders same_edge` at ratio 10, where CONFIG is a development configuration with the include and library of signoff/gorelock.toml and one bench that runs the script on the loop bench's cells. Schematic of the whole transistor core, with every code and control pin driven by a kit inverter and the preset codes of tests/cases/model_tt.json (band 6, code 2620, trim 10 at ratio 20, band 2, code 2334, trim 8 at ratio 10). The runs took 547.5 s of CPU for both orders at ratio 20 and 257.1 s and 338.5 s at ratio 10, 19.1 CPU-minutes in all.

The following table gives the up pulse in each reference cycle from the release edge (cycle 0) while the pump was enabled, and vctrl - vref at the end of the cycle. The dn pulses were 25 to 27 ps, the PFD's reset overlap, except at ratio 10 with the old order (78.5 and 116.6 ps in cycles 1 and 2) and at ratio 20 with the PFD cleared (189.9 and 185.9 ps). The rows with the PFD cleared come from the runs of that note on commit 9fd71f9.

| Ratio, pump enabled | Cycle 0 up (ps) | Cycle 1 up (ps) | Cycle 2 up (ps) | vctrl - vref after cycles 0, 1, 2 (mV) |
|---|---:|---:|---:|---|
| 20, a cycle after the release | 0 | 3809.7 | 3536.0 | -2.8, +147.9, +275.8 |
| 20, on the release edge | 3811.1 | 3534.5 | 3203.4 | +156.6, +275.3, +244.9 |
| 10, a cycle after the release | 0 | 69.0 | 70.4 | +1.4, +2.2, +3.4 |
| 10, on the release edge | 3959.7 | 100.0 | 23.9 | +154.3, +3.4, -17.9 |
| 20, a cycle after the release, PFD cleared by div_rst | 0 | 18.0 | 25.1 | -2.6, -65.4, -53.8 |
| 10, a cycle after the release, PFD cleared by div_rst | 0 | 64.1 | 70.6 | +2.3, +1.5, +3.3 |
