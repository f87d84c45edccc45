# 77 Model bench over its CPU budget

**Symptom.** The model bench needs 90 s of CPU a corner for both ratios. With the merged cells (ring with band2 current switching, nested-thermometer DAC, degenerated OTA) it took 210 s at tt (GAIN_TARGET 440, wire_cap 0.15 fF). The oscillator fit took 159 s of it, the divider 23 s, the pump 11 s, the sampler 9 s, the OTA pulse 5 s and the OTA 3 s.

**Cause.** 
1. Ring, ring bias, DAC and bias cost 12.8 s of CPU for each simulated nanosecond at 2.5 ps steps, against 6 s with the first-cut DAC, because the DAC holds 273 devices. A step of 5 ps lowers the ring frequency by about 1,000 ppm, so the search must use the loop bench's 2.5 ps.
2. Every oscillator frequency waits 2.4 settling time constants (0.39 ns at tt with 100 fF hold capacitors on pbias and nbias) before a window of at least five periods. A DAC code step settles far more slowly than that (cgate of the DAC moved by 8 mV and back over 5 ns after a 256 LSB step), so each code needs a run of its own. The fit makes at least three runs: one at a common code in each ratio's nominal band (5.3 ns), and one at the chosen code for each ratio (2.5 ns at N = 20, 3.8 ns at N = 10).
3. The divider's TSPC flops take about ten Newton iterations a time point, and at ff and -40 C the kit clock driver needs steps of 2.5 ps or less. The first fb pulse after reset takes 18 clock periods.
4. Each DC operating point of a block with the bias cell takes 380 to 480 Newton iterations (about 0.6 s), so the pump's sixteen trim codes cost 11 s.

**Fix.** The search skips its second code when the nominal-band run already lies 256 LSB or more away in the chosen band, and uses the DC level of the summing node for Kv, so that no vctrl step is simulated. Smaller hold capacitors (20 fF settled the first-cut ring in about 1 ns instead of 2.5 ns) and fewer DAC devices in the ring's bench path would shorten every oscillator run. These steps did not meet the budget, and note 93 describes the changes that did.

**Run.** `signoff sim signoff/dev-model.toml model --corner tt --at wire_cap=1.5e-16` with the branches osc, dac and prop merged.
