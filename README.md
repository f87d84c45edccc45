# gorelock

gorelock is a per-tile clock PLL for a many-core accelerator. It multiplies a
250 MHz reference by an integer ratio of 10 to 20 and drives a 20 fF tile clock
root at 2.5 to 5.0 GHz from 0.7 V (plus or minus 5 %) over -40 to 125 C. It is a
pre-layout design on the ASAP7 predictive FinFET kit. The loop is a hybrid: the
proportional path is a tri-state PFD and a microamp pump into a degenerated
unity-gain OTA whose small Gm is the loop resistor, with a 40 fF ripple
capacitor and no integrating capacitor, and the integral path is a bang-bang
sampler, an accumulator with a gear ladder and a 12-bit nested-thermometer
current DAC on the ring bias. Start-up, band search, DAC search, pump trim,
lock detection, registers and standby are synchronous SystemVerilog, taken
through the kit's stock OpenROAD flow.

## Block diagram

```
 ref --+--------> pfd --up/dn--> charge_pump --icp--> ota_resistor --+-- vctrl --> ring_bias --> ring ----+--> out_buffer --> clk_out
       |           ^               ^ trim               (R = 1/Gm)   |                ^    ^    (4 stages, |     (gated)
       |           |               |                           C ripple               |    |     3-bit band)
       +--> sampler --early--> gorelock_ctrl (RTL) --dac--> integral_dac -------------+    |              |
                   ^             band, trim, cp_en, stby,                                  | bias         |
                   |             div_rst, out_en, registers                                |              |
                   +-------------- fb <------ divider (div23 x 4, div_ext) <----------------|--------------+
                                                                   bias: constant-gm and temperature-compensated references
```

## Results

Every analog figure below was simulated on the schematic (no analog layout
exists), and the logic figures come from its RTL and from its routed layout
with the parasitics that the flow extracts. Each figure comes from the
sign-off run of commit 4823e87 (.ci/run in a clean clone with an empty HOME)
at tt (0.7 V, 25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C), and names
its bench. The loop figures come from the two runs of the specification,
because one whole transistor loop run takes over 30 minutes a corner: the
settling run has the transistor PFD, pump, OTA resistor, sampler, bias and
the accumulator RTL with an oscillator fitted at that corner ("schematic with
fitted oscillator"), and the ten-cycle run is the whole transistor loop.
Bandwidth and margin come from the model fitted to that corner's block
benches. The jitter figure is an estimate from the ring's impulse sensitivity
and the .noise of every block, not a measured jitter.

| Figure | tt | ss | ff | Limit | Bench and run |
|---|---|---|---|---|---|
| lowest frequency (GHz) | 1.460 | 1.891 | 1.252 | at most 2.5 | vco, schematic |
| highest frequency (GHz) | 6.428 | 6.476 | 6.422 | at least 5.0 | vco, schematic |
| smallest band overlap (%) | 46.4 | 45.7 | 36.9 | at least 10 | vco, schematic |
| bandwidth, ratio 10 / 20 (MHz) | 10.4 / 10.0 | 11.0 / 11.0 | 11.4 / 9.9 | 8 to 16 | model, fitted to the schematic |
| phase margin, ratio 10 / 20 (deg) | 62.5 / 63.2 | 62.3 / 63.3 | 63.5 / 64.9 | at least 55 | model, fitted to the schematic |
| held cycles, ratio 10 / 20 | 26 / 26 | 26 / 40 | 27 / 27 | at least 20 | loop, settling run |
| static phase error, nominal devices, ratio 10 / 20 (ps) | 2.3 / 2.6 | 2.4 / 0.8 | 0.9 / 0.7 | at most 10 | loop, settling run, ref from two kit INVx2, fb into one INVx1 |
| static phase error under mismatch, 32 seeds (ps) | 2.6 | 4.3 | 1.5 | at most 10 | offset, schematic, same ref drive and fb load |
| static phase error under mismatch, wire loads doubled (ps) | 3.2 | 5.2 | 2.0 | at most 10 | offset, schematic, same ref drive and fb load |
| reference spur at 5 GHz (dBc) | -44.5 | -59.6 | -62.4 | at most -35 | loop, ten-cycle run at ratio 20 |
| model against settling run, ratio 10 / 20 (%) | 5.7 / 5.7 | 6.3 / 6.0 | 7.4 / 6.1 | at most 20 | loop, model and settling run |
| preset error, ratio 10 / 20 (ppm) | 31 / 48 | 12 / 8 | 34 / 74 | at most 100 | loop, preset checks on the whole core |
| ten cycles of exactly N periods, ratio 20 | yes | yes | yes | every cycle | loop, ten-cycle run |
| correction of the right sign, ratio 20 | no (missed, DAC carry) | yes | yes | yes | loop, ten-cycle run |
| power locked at 5 GHz into 20 fF (mW) | 1.42 | 1.16 | 1.83 | at most 12 | loop, ten-cycle run |
| logic bench failures / cases | 0 / 31 | | | 0 | logic, RTL on the recorded model |
| reset test, unknown outputs | 0 | | | 0 | logic, RTL in Icarus |
| detailed-route violations of the logic | 0 | | | 0 | flow, routed layout |
| setup slack, slow / fast library (ns) | 0.419 / 0.888 | | | at least 0 | flow, extracted layout, 5 % derate |
| hold slack, slow / fast library (ns) | 0.019 / 0.014 | | | at least 0 | flow, extracted layout, 5 % derate |
| DAC worst DNL at the carries (LSB) | 0.11 | 0.18 | 0.09 | at most 0.5 | dac, schematic |
| DAC worst DNL over 32 mismatch seeds (LSB) | 0.21 | | | at most 0.5 | offset_dac, schematic |
| standby draw, 1.5 to 4.5 ns after entry (uW) | 28.0 | | | at most 50 | standby, schematic, rises later while pbias and nbias settle |
| integrated jitter 1 to 125 MHz at 5 GHz (ps rms) | | 3.46 | | at most 5 (stretch 4) | model, estimate |
| relock from standby, phase settling (us) | 0.36 | 0.43 | over 1.03 (missed) | at most 0.5 | model, from the wake runs, clk_out gated until locked |
| ring error 5 ns after wake (ppm) | -470 (missed) | -1,544 (missed) | +17,476 (missed) | within 100 | model bench, wake runs on transistors |

That run ended SIGNOFF OPEN (49 of 53 specification items passed, every
failure on the pending list) with 4 of 5 planted faults caught
(band_weights_swapped, band_search_inverted, ota_degeneration_decade and
flow_hold_repair_dropped). It took 199.4 CPU-minutes (user plus sys, faults
and the flow included) and 56 minutes on 8 cores on an otherwise idle
machine, within the 200 CPU-minute budget of .ci/run but with no margin. The
planted OTA tail fault is a listed miss, because the degenerated OTA resistor
moves only 15 % under it. The jitter estimate meets its row and the 4 ps stretch row with the
ring bias and DAC at four times their first current. The ring's error after a
long standby misses its row at every corner and relock misses at ff, because
the DAC's sources take their channel charge from its filtered source gate at
wake. The ten-cycle correction misses at tt, ratio 20, where the loop locks
on a middle carry of the DAC and the carry glitch moves the ring for a cycle,
and the settling run's fit drift misses at ff, ratio 20 (3.39 ps against 2),
where the preset search ended 74 ppm slow.

The static phase error figures hold for the reference drive and fb load
named in the table, and a faster ref edge or a larger fb load moves the
sampler's flip toward fb leading (datasheet section 12). The least time from
wake to clk_out is in datasheet section 13.

Rows not met yet, and parts not built yet, are listed with their reasons in
signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives
every sign-off row at each corner, the band table, the loop dynamics, the
DAC, the logic, its registers and layout, and the power-up and standby
timing, and doc/design_review.rst keeps the design review record.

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

Both first run `make setup`, which installs the Python packages pinned in
requirements.txt (NumPy, SciPy, Matplotlib, cocotb, pytest) into the Python
on the path, so they run first on a fresh machine or in a fresh virtual
environment.

Longer sweeps with recorded results are make targets: `make blocks` (every
leaf block's shortest bench at the corners and at the four crossings,
doc/results/blocks.md), `make swaps` (the loop at tt with behavioural blocks,
then each block group on transistors in turn, doc/results/swaps.md), `make
flow` (the logic through the stock OpenROAD flow, and the picture of its
routed metals), `make powerup` (the bias, ring bias and DAC from a supply
ramp, doc/results/powerup.md), `make ten-cycles` (the loop at ratio 10 with its ten-cycle
run, which the sign-off run makes at ratio 20 only), `make preset-offsets`,
`make vco-gains`, `make dac-mismatch`, `make logic-sweeps`, `make
wire-blocks` (the OTA resistor's and the pump's wire loads doubled node by
node, doc/results/wire_blocks.md), and `make wire-table` and `make
results-table` (the datasheet's tables from a sign-off build tree).

The tools are those of the machine: ngspice 45 with the BSIM-CMG OSDI model,
Icarus Verilog 13, Yosys with its slang front end and OpenROAD in the stock
OpenROAD flow scripts under FLOW_HOME, the ASAP7 kit under PDK_ROOT and
`signoff`.

## Contents

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the parents ring, divider and pll_core |
| rtl | gorelock_ctrl and its modules, one a file |
| benches | sign-off decks and command benches, block benches, the logic bench |
| flow | the logic's flow settings, constraints, timing script and layout picture |
| gorelock | the loop model, its fits to the block benches, and measurement code |
| tests | unit tests, the cocotb logic bench, test cases, recorded model sets and the planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review record, design notes, recorded sweeps and plots |
