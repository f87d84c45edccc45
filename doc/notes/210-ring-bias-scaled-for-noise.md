# 210 Ring bias scaled by four for noise

**Symptom.** The model bench's jitter estimate at ss was 5.63 ps rms against the 5 ps row, with 5.23 ps from the ring bias and DAC (design note "Ring bias noise over its jitter share"). pbias carried 10.2 nV/sqrt(Hz) at 10 MHz at code 2048. The summing diode, the base mirror and the four hold pass gates gave most of it.

**Cause.** Every current source of the ring bias sat within about 30 mV of vdssat at ss, so a lower gm/Id or more degeneration had no room. The current noise of each branch was large against the 28 uA base current, and the pass gates put the thermal noise of their channels in series with the hold capacitors.

**Fix.** Every branch of the ring bias runs on four times its current at the same length and current density: base mirror 56 fins for 112 uA from the same 2 uA reference, its cut switch 32 fins, V2I tails, inputs and mirrors 20 fins with Rdegen divided by four, summing and copy diodes 88 fins and the nbias diode 68 fins. The integral DAC was scaled by four in the same way in its own cell, so the DAC full scale stays 57 % of the base current. The four pass gates and both hold capacitors are removed, because nothing analog is held in standby any more and a capacitor on pbias would only add lag to the proportional path. pbias is the summing node itself. In standby the cut branches let pbias rise towards vdd and nbias fall towards ground, which turns the stage heads and tails off, and the diodes set both levels again at wake (power-up bench, design note "Power-up wait set by the bias filters").

The stage head and tail ratios against the new diodes are 1.16 (Nhead, 102 fins), 1.40 (Nhfast, 123), 1.12 (Ntail, 76) and 1.35 (Ntfast, 92).

The model bench at ss (ratio 20, trim 12) gives the figures below, against the run of design note 135.

| Figure | Before | Scaled, base filter 1 MOhm and 2 pF | Scaled, base filter 250 kOhm and 8 pF |
|---|---|---|---|
| pbias noise at 1 / 10 MHz (nV/sqrt(Hz)) | 10.2 at 10 MHz | 9.91 / 4.96 | 6.74 / 4.82 |
| vctrl to pbias gain (V/V) | -0.050 | -0.043 | -0.042 |
| ring bias and DAC part (ps) | 5.23 | 2.92 | 2.78 |
| pump and OTA resistor part (ps) | 1.51 | 1.40 | 1.40 |
| total estimate (ps) | 5.63 | 3.57 | 3.46 |
| bandwidth, ratio 10 / 20 (MHz) | 12.9 / 12.7 | 11.1 / 11.0 | 11.0 / 11.0 |

The lower gain and bandwidth at ss come from the V2I, whose gain now follows 1/R1 at every corner (design note "V2I tails out of saturation at ss and -40 C"). With the first base filter the noise of Rbase and of the 2 uA reference through the 80 kHz filter set pbias at 1 MHz, and the scale does not lower it, because it is already a fraction of the current. The base filter was then made 250 kOhm and 8 pF at the same 80 kHz, which halves the noise of Rbase above the corner and quarters the kick at wake (design note "Restart after standby set by the DAC").

**Run.** `signoff sim -j 1 signoff/gorelock.toml model --corner ss --out build/h1/model_ss` on the cells of 5c208af, and `--out build/h1/model_ss_c8` on the cells of 6c1c4de (jitter.json and the bias noise deck of each ss run folder). The second run used the wake runs of ef889f2, whose long standby gives -1,120 ppm 5 ns after wake at ratio 10, which the wake_error_5ns row misses.
