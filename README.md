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
takes over 30 minutes (doc/notes/17-loop-run-time.md): the settling run has
the transistor PFD, pump, OTA resistor, sampler and bias with an oscillator
fitted at that corner, and the ten-cycle run is the whole transistor loop.

| Figure | Value | Limit | Bench and run |
|---|---|---|---|
| lowest frequency (tt / ss / ff) | see datasheet section 5 | at most 2.5 GHz | vco, schematic |
| highest frequency (tt / ss / ff) | see datasheet section 5 | at least 5.0 GHz | vco, schematic |
| smallest band overlap (tt / ss / ff) | see datasheet section 5 | at least 10 % | vco, schematic |
| held cycles, ratio 10 and 20 | see datasheet section 5 | at least 20 | loop, settling run |
| reference spur at 5 GHz | see datasheet section 5 | at most -35 dBc | loop, settling run |
| power at 5 GHz into 20 fF | see datasheet section 5 | at most 12 mW | loop, ten-cycle run |
| standby draw | see datasheet section 5 | at most 50 uW | standby, schematic |
| shortest clk_out pulse with the gate toggled | 49.8 % of a period | at least 40 % | outbuf, schematic |

Rows not met yet, and parts not built yet, are listed with their reasons in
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
