# 231 Stopped ring draws crowbar current in its loads

**Symptom.** The stopped ring drew 46 uA in the standby bench at tt, 32 of the 40.5 uW of standby draw. At the standby operating point (tt, band 6, code 2632) the ring drew 35.3 uA, and 23.7 uA at ss.

**Cause.** A stopped stage does not park its outputs at the rails. Stage 1 receives its inputs crossed and fights the weak park devices (design note "Stopped ring draws 37 uW"), and at the operating point outp sat at 0.107 V, outn at 0.467 V and the inner stage outputs between 0.12 and 0.40 V. The fixed and band loads are inverter inputs on these nodes, and with their gates between the rails they carried about 22 uA of crowbar current at tt. The remaining 13.6 uA is the park fight through vtop and vbot.

**Fix.** The PMOS of every load inverter (fixed and band loads, both sides) takes its source from a stage rail vload, which a 64-fin LVT header (Nldsw) connects to vdd while stop is low. The header's resistance slows the running ring, as the next table gives for band 6 at code 2632 at tt.

| Load supply | Ring frequency (GHz) | Change |
|---|---|---|
| vdd (before) | 5.0043 | |
| header of 32 fins | 4.9780 | -0.53 % |
| header of 64 fins (the cell) | 4.9896 | -0.29 % |
| header of 64 SLVT fins | 4.9907 | -0.27 % |
| header of 128 fins | 4.9965 | -0.16 % |

The SLVT header leaked 5.2 uA more at ss than the LVT one, so the LVT header was kept. With it the ring draws 13.6 uA at the standby operating point at tt and 15.8 uA at ss. The vco bench at tt, on the ring bias and DAC of this round, gives a lowest frequency of 1.460 GHz, a highest of 6.425 GHz and a smallest band overlap of 46.2 %, against 1.461 GHz, 6.433 GHz and 44.8 % in the sign-off run of 9e2a146. The standby bench reads 28.0 uW at tt (row standby_power, at most 50, 27.99 uW again at 7f8ea05 on the ring bias and DAC of 6c1c4de), with the OTA resistor running in standby (design note "vctrl drifts in standby"). The planted fault band_weights_swapped names vload as the source of the band load PMOS in both its removed and its added lines, and still swaps the unit and 2x loads. On a copy of 7f8ea05 with it applied, the vco bench at tt reads a band overlap of -100 % (row band_overlap missed), so the fault is still caught.

**Run.** Scratch `op` decks of bias, pump, OTA resistor, ring bias, DAC and ring in standby at tt and ss (cells of 9fd71f9 with each ring stage), scratch runs of 4 ns of the running ring at tt with each header (periods 15 to 20), `signoff sim signoff/gorelock.toml vco --corner tt -j 1` and `signoff sim signoff/gorelock.toml standby --corner tt -j 1` on the tree at ca1262d (207 s on one thread and 132 s of CPU), the standby bench again at 7f8ea05 (126 s) and the vco bench on a copy of 7f8ea05 with the planted fault applied.
