# gorelock

gorelock is a per-tile clock PLL for a many-core accelerator. It multiplies a
250 MHz reference by an integer ratio of 10 to 20 and drives a 20 fF tile clock
root at 2.5 to 5.0 GHz from 0.7 V (plus or minus 5 %) over -40 to 125 C. It is a
pre-layout design on the ASAP7 predictive FinFET kit. The loop is a hybrid: the
proportional path is a tri-state PFD and a microamp pump into a unity-gain OTA
whose small Gm is the loop resistor, with a 40 fF ripple capacitor and no
integrating capacitor, and the integral path is a bang-bang sampler, an
accumulator in SystemVerilog and a 12-bit current DAC on the ring bias.

## Block diagram

```
 ref --+--------> pfd --up/dn--> charge_pump --icp--> ota_resistor --+-- vctrl --> ring_bias --> ring ----+--> out_buffer --> clk_out
       |           ^               ^ trim               (R = 1/Gm)   |                ^    ^    (4 stages, |     (gated)
       |           |                                           C ripple               |    |     3-bit band)
       +--> sampler --early--> accumulator (RTL) --dac--> integral_dac ---------------+    |              |
                   ^                                                                        | bias         |
                   +-------------- fb <------ divider (div23 x 4, div_ext) <----------------|--------------+
                                                                   bias: constant-gm and temperature-compensated references
```

## Results

Every figure below was simulated on the schematic (no layout exists). The
runs are the sign-off benches at the typical corner (tt, 0.7 V, 25 C) unless a
corner is named, and each names its bench. The loop figures come from the
two-run scheme of the specification, because one whole transistor loop run
takes over 30 minutes (design note "Transistor loop run over 30 minutes a
corner"): the settling run has
the transistor PFD, pump, OTA resistor, sampler and bias with an oscillator
fitted at that corner, and the ten-cycle run is the whole transistor loop.

| Figure | tt | ss | ff | Limit | Bench and run |
|---|---|---|---|---|---|
| lowest frequency (GHz) | 1.645 | 1.479 | 1.995 | at most 2.5 | vco, schematic |
| highest frequency (GHz) | 7.218 | 5.958 | 8.880 | at least 5.0 | vco, schematic |
| smallest band overlap (%) | 62.3 | 56.1 | 65.3 | at least 10 | vco, schematic |
| held cycles, ratio 20 / 10 | 29 / 28 | 0 / 0 | aborted | at least 20 | loop, settling run |
| static phase error, ratio 20 / 10 (ps) | 15.8 / 15.9 | 5.6 / 9.7 | aborted | at most 10 | loop, settling run |
| reference spur at 5 GHz (dBc) | -47.8 | -59.7 | aborted | at most -35 | loop, settling run |
| power at 5 GHz into 20 fF (mW) | 0.82 | | | at most 12 | loop, ten-cycle run |
| preset error, ratio 20 / 10 (ppm) | 49 / 15 | 57 / 49 | aborted | under 100 | loop, preset runs |
| standby draw (uW) | 16.3 | | | at most 50 | standby, schematic |
| shortest clk_out pulse, gate toggled (% of period) | 49.8 | 49.6 | 50.0 | at least 40 | outbuf, schematic |

The figures come from the whole sign-off run of this version (`signoff run
signoff/gorelock.toml`). Jitter is not estimated yet. At ff the loop bench
aborts with "timestep too small" in its first preset run, so the ff loop
figures do not exist. At ss the settling run is still swinging by 30 to 40 ps
after 56 reference cycles, so it holds no cycle, and at tt the settled skew
is about 16 ps late against the 10 ps row. Both are open (signoff/pending).
The ten-cycle runs on the whole transistor loop held exactly N periods in
every cycle and corrected with the right sign at tt and ss, both ratios. Rows not met yet, and parts not built yet, are listed with their reasons in
signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and
judges every row of the specification from the project's benches. Only its
last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is the state of this version.

## Commands

Characterise and lock at the typical corner, printing the results:

    make main

Pass the tests (unit tests, then `signoff run signoff/gorelock.toml` whole),
the command that .ci/run calls:

    make test

The tools are those of the machine: ngspice 45 with the BSIM-CMG OSDI model,
Icarus Verilog 13, the ASAP7 kit under PDK_ROOT and `signoff`. The Python
packages (NumPy, SciPy, Matplotlib, cocotb, pytest) are installed by .ci/run.

## Contents

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the parents ring, divider and pll_core |
| rtl | the accumulator with its gear ladder |
| benches | sign-off decks and command benches, block benches, the behavioural loop |
| gorelock | measurement code for the benches |
| tests | unit tests, test cases and the planted fault |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review record and design notes |
