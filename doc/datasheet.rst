.. ============================================================================
.. datasheet.rst    gorelock tile PLL datasheet
.. ============================================================================

==================
gorelock datasheet
==================

1 Design
========

gorelock multiplies a 250 MHz reference by N = 10 to 20 and drives a 20 fF
tile clock root at 2.5 to 5.0 GHz. The supply is 0.7 V plus or minus 5 % and
the range is -40 to 125 C, on the ASAP7 predictive FinFET models, before
layout. The ring runs at the output frequency, so there is no post-divider.

The loop is a hybrid. A tri-state PFD drives a current-steering pump of
(8 + trim) x 1 uA into a unity-gain OTA whose Gm is the loop resistor, with
a 40 fF ripple capacitor on vctrl and no integrating capacitor. This is the
scaled-current active resistor of "Design of Compact Frequency Synthesizer
for Self-Calibration in RF Circuits", section 4.3. The OTA is a degenerated
pair (R = 1/gm + Rdeg, 42.8 kOhm at tt) whose input devices and degeneration
resistor share the type, length and current density of the constant-gm
reference, so that R tracks the bias resistor. The integral path is digital:
a StrongARM bang-bang sampler compares the same reference and feedback edges,
an accumulator clocked by the reference integrates its decisions on a gear
ladder of 16, 4, 1, 1/4 and 1/16 LSB, and a 12-bit nested-thermometer current
DAC adds up to 64 uA to the ring's 112 uA base current. The ring bias and the
DAC run at four times the current that their headroom alone would need, which
lowers their current noise against the ring's sum current by about two.

The oscillator is a four-stage pseudo-differential ring of current-starved
cells. Band bit 2 switches a second head and tail into every stage (2.2 times
the current), and band bits 1 and 0 switch inverter-gate loads of 1 and 2
units, so the eight bands step by 1.15 to 1.22 at tt while the DAC moves a
band by 1.35 to 1.44. The divider is a chain of four TSPC 2/3 cells with range
extension and a retimed feedback output, after "Phase Locked Loop Analysis and
Design", section 6.1. A gated CMOS buffer, retimed on the ring's low phase,
drives the clock root. Start-up, band search, DAC search, pump trim, lock
detection, standby and the output gate are synchronous SystemVerilog clocked
by the reference (section 6).

2 Blocks
========

Each leaf block is one SPICE subcircuit in cells/. The parents ring, divider
and pll_core hold instances only. The blocks are listed in the following
table with their ports besides vdd and vss.

============== ========================================================== ==========================================
Block          Ports                                                      Function
============== ========================================================== ==========================================
bias           stby vref ipump idac iband iota iv2i                       constant-gm and compensated references
pfd            ref fb clr up upb dn dnb                                   tri-state PFD, delayed reset
charge_pump    up upb dn dnb trim3..trim0 en ibias out                    (8 + trim) x 1 uA, steered
ota_resistor   vref out en ibias                                          degenerated OTA, R = 1/Gm, 40 fF ripple cap
ring_stage     inp inn outp outn band2..band0 stop pbias nbias            starved delay cell, band current and loads
ring_bias      vctrl vref idac iband iv2i stby pbias nbias                filtered base, DAC sum, vctrl path, hold
integral_dac   dac11..dac0 en ibias iout                                  16 coarse sources, 8 dividers, 32-tap string
sampler        ref fb early                                               StrongARM with SR hold latch
div23          clk p modin rstb modout out                                TSPC 2/3 cell
div_ext        clk ratio4..ratio0 rst mod0 mod3 ck p3..p0 modin2 rstb fb  range extension, reset, fb retiming
out_buffer     in gate out                                                retimed gate, taper into 20 fF
============== ========================================================== ==========================================

The analog top pll_core has the ports in the next table.

================================================ ========= ===================================================
Port                                             Direction Meaning
================================================ ========= ===================================================
ref                                              in        250 MHz reference, from two kit INVx2 (section 12)
clk_out                                          out       tile clock root
fb                                               out       feedback clock, into one kit INVx1 (section 12)
early                                            out       sampler decision
band[2:0], dac[11:0], trim[3:0], ratio[4:0]      in        codes from the logic
cp_en, stby, div_rst, out_en                     in        pump on, standby, divider and PFD reset, gate
================================================ ========= ===================================================

3 Frequency plan
================

Band code 0 is the slowest band and code 7 the fastest. The plot
doc/plots/tuning.png shows the bands at tt (generated by
doc/plots/make_plots.py from the vco bench of a sign-off run).

.. band table begin

.. generated by doc/tables/band_table.py, not edited by hand

The bands at each corner are listed in the following table, from DAC code 0 to
4095 with vctrl at vref (vco bench, schematic, sign-off run of commit
4823e87). The span is the DAC's tuning ratio within the band, and the overlap
is that of the band with the next faster one, as a share of the narrower of
the two.

==== ============== ==== =========== ============== ==== =========== ============== ==== ===========
Band tt (GHz)       span overlap (%) ss (GHz)       span overlap (%) ff (GHz)       span overlap (%)
==== ============== ==== =========== ============== ==== =========== ============== ==== ===========
0    1.460 to 2.095 1.44 63.5        1.891 to 2.546 1.35 58.9        1.252 to 1.826 1.46 62.6
1    1.691 to 2.412 1.43 57.1        2.160 to 2.887 1.34 53.4        1.467 to 2.134 1.45 54.1
2    2.000 to 2.823 1.41 47.3        2.499 to 3.303 1.32 45.7        1.773 to 2.562 1.44 40.2
3    2.433 to 3.388 1.39 46.6        2.936 to 3.833 1.31 46.6        2.245 to 3.202 1.43 60.9
4    2.943 to 4.136 1.41 62.5        3.415 to 4.522 1.32 59.5        2.619 to 3.768 1.44 60.5
5    3.390 to 4.726 1.39 56.6        3.863 to 5.072 1.31 55.3        3.073 to 4.390 1.43 51.9
6    3.970 to 5.466 1.38 46.4        4.403 to 5.711 1.30 48.1        3.707 to 5.230 1.41 36.9
7    4.773 to 6.428 1.35             5.081 to 6.476 1.27             4.667 to 6.422 1.38
==== ============== ==== =========== ============== ==== =========== ============== ==== ===========

.. band table end

The range and the smallest overlap of adjacent bands at the corners and at
the crossings of the specification's ranges are listed in the next table
(vco bench, schematic, each condition with its own resistor and capacitor
scale, from make blocks, doc/results/blocks.md). The passives crossings hold
the resistor and capacitor scale against the process.

================================= ============ ============ ===========================
Condition                         Range (GHz)  Overlap (%)  Kv at 2.5 / 5.0 GHz (GHz/V)
================================= ============ ============ ===========================
tt, 0.7 V, 25 C                   1.46 to 6.43 44.8
ss, 0.665 V, 125 C                1.89 to 6.47 43.9
ff, 0.735 V, -40 C                1.25 to 6.44 36.8
ss, 0.665 V, -40 C                1.36 to 5.93 19.1         1.22 / 2.10
ff, 0.665 V, 125 C                2.03 to 7.43 29.9         0.94 / 1.85
ss, 0.665 V, 125 C, passives 0.85 2.37 to 7.57 39.3         1.16 / 1.51
ff, 0.735 V, -40 C, passives 1.15 not measured not measured 1.13 / 1.70
================================= ============ ============ ===========================

Kv is taken over plus and minus 60 mV of vctrl about vref, at the band and
code nearest 2.5 and 5.0 GHz (vco_kv bench). At ff with passives 1.15 the
vco bench stops on a time step and its segments are too short for the slower
ring (design note "vco bench at ff with high passives"), which the pending
list carries. The gain runs there bound the range: band 3 at code 1090 runs
at 1.908 GHz and band 7 at code 4032 at 5.031 GHz, so the top of the range
is at least 0.6 % above 5.0 GHz, the thinnest range margin at any condition.

The band search of the logic counts with the DAC at zero and keeps the
fastest band whose bottom lies below the target, then picks whichever of it
and the next slower band leaves the target nearer mid-span (DR-1 rule).

4 Loop dynamics
===============

The loop is set by fc = Icp x R x Kv / (2 pi N), with the ripple pole of R
and the vctrl node's capacitance above it and the integral path's zero below. The logic's two-code gain
count measures the feedback count difference D over 512 reference cycles for
two DAC codes 1024 apart about the lock code, and sets the trim by
(8 + trim) x D = 667 (GAIN_TARGET), clamped to 0 to 15 with trim_limit
flagged. Because D is proportional to K_dac, and K_dac and Kv follow the same
ring current, the trim corrects the oscillator's gain spread.

The model bench fits the model at each corner from block benches of the same
run (pump at every trim code, OTA DC slope and pulse area, oscillator search
with Kv and K_dac in the band in use, sampler zero and latency, divider
delay), applies the logic's trim law, and reports the figures below (model,
fitted to the schematic; the model bench of the whole sign-off run of this
version).

================================ ============ ============ ============ ============
Figure                           tt           ss           ff           Limit
================================ ============ ============ ============ ============
trim, N = 10 / 20                8 / 9        10 / 12      6 / 9        0 to 15
Kv/N, N = 10 / 20 (MHz/V)        104 / 94     106 / 95     125 / 90     none
bandwidth, N = 10 / 20 (MHz)     10.9 / 10.4  12.9 / 12.7  11.2 / 9.8   8 to 16
phase margin, N = 10 / 20 (deg)  63.0 / 63.8  62.2 / 63.1  63.3 / 64.7  at least 55
held skew an LSB, N = 10 / 20    1.16 / 1.10  0.85 / 0.77  1.32 / 1.18  under 2 ps
OTA pulse-area error (%)         0.12         -0.77        0.47         within 5
proportional path cap (fF)       145.7        166.7        124.7        reported
================================ ============ ============ ============ ============

The held skew an LSB is K_dac x Tref / (Kv x Icp x R), the phase that the
proportional path must hold for one LSB of DAC error. With wire loads doubled
the bandwidths are 10.9 / 10.4, 12.9 / 12.6 and 11.2 / 9.8 MHz and the
margins 62.1 to 64.7 deg at tt, ss and ff (same run).

The proportional path holds 145.7 fF at tt: the 40 fF ripple capacitor, the
OTA and pump devices and the wire loads on vctrl. Its area estimate is
121 um2 (model bench, from the devices' fins and the capacitor at an assumed
density), with no layout. The estimate follows the capacitor scale, so it
reads 131 um2 at ss and 110 um2 at ff, which is a flaw of the estimate and not
of the circuit.

5 Integral DAC
==============

The 12-bit DAC is a nested thermometer. Sixteen coarse 4 uA sources are
switched in order by the upper four bits, the next coarse source feeds eight
dividers for bits 7 to 5, and the next divider feeds a 32-tap string for the
lower five bits, so every carry hands on current that the lower section has
just divided and the DAC is monotonic by construction. Full scale is 15.4 to
15.5 times its 4 uA reference (dac bench, schematic, tt, ss and ff). In
standby the DAC stops at the common source rail of its coarse sources, with a
replica switch under its reference diode, and the reference keeps running, so
no gate is left to hold its level.

Mismatch is a per-device threshold offset (delvtrand) with a sigma of
29 mV / sqrt(nfin x L / 20 nm), drawn at fixed seeds by the bench. Over 32
seeds at tt the worst DNL at the 127 carries of 32 and 256 codes was 0.378 LSB
and no seed was non-monotonic (`make dac-mismatch`, recorded in
doc/results/dac_mismatch.log). Every sign-off run repeats the same 32 seeds at
tt at the seven middle carries below code 2048 and at 2047 to 2048 (offset_dac
bench, rows dac_mismatch_dnl and dac_mismatch_monotonic). A coarse carry settles with a glitch of 2.5 to
3.7 fC over about 8 ns (design note "DAC glitch at coarse carries"), which is
open.

6 Control logic
===============

gorelock_ctrl is clocked by the reference, with the feedback counter in the
feedback domain and its Gray-coded count synchronised into the reference
domain. The sampler's decision (early) is captured in one flip-flop on the
falling reference edge, about 2 ns after the rising edge that made it, and
the accumulator and the lock detector read that flip-flop on the next rising
edge, so the decision never races the logic's clock tree. The controls
div_rst, cp_en, stby and out_en are flip-flops decoded from the next state.
After reset
or wake the sequencer lets the bias settle for 64 cycles, resets the divider,
runs the band search, the counted DAC search (binary search of the upper eight
DAC bits to one count of a 256-cycle window) and the two-code gain count with
the pump trim, then closes the loop and tracks. On every closure and on wake the divider
is released one reference cycle before the pump is enabled, and div_rst also
holds the PFD cleared, so that the first feedback edge finds the PFD idle
whichever side of the next reference edge it falls. The accumulator starts in the
gear that the preset's accuracy allows and shifts to the next slower gear
after 16 cycles and two sign changes, at the midpoint of its last two
extremes. In the last gear a run of 32 equal decisions returns it to a faster
gear, and loss of lock is declared only if the run persists there or a count
window misses, with a hold-off of 64 cycles after a shift or wake. Standby
holds every code, stops the ring, resets the divider, gates the DAC and pump
and closes the output gate. A ratio write in standby, or standby during
calibration, marks the held codes invalid, and wake then runs the whole
calibration.

The registers are listed in the following table. Reads return the value one
cycle after the address. A write of a ratio outside 10 to 20, or to a
read-only address, is refused, sets write_error and changes nothing held.

======= ======= ====== ==============================================================
Address Name    Access Fields
======= ======= ====== ==============================================================
0       RATIO   rw     ratio[4:0], 10 to 20, reset 10
1       CONTROL rw     standby request [0]
2       STATUS  r, w1c locked [0], band_fail [1], trim_limit [2], loss_of_lock [3],
                       write_error [4], codes_valid [5], calibrating [6], stby [7];
                       writing 1 to bit 3 or 4 clears that flag
3       CODES   r      band [2:0], trim [7:4]
4       DAC     r      dac [11:0]
5       GAIN    r      gain count D [13:0]
6       STATE   r      sequencer state [3:0], gear [6:4]
======= ======= ====== ==============================================================

The logic synthesises with Yosys (read_slang) to 2,475 cells with no latch.
Its self-checking cocotb bench closes the logic's loops around the per-cycle
model with the tt, ss and ff parameter sets of a recorded model-bench run
(tests/cases/model_tt.json and the others, each naming its command), in 31
cases, and checks on every closure that the divider is released a cycle
before the pump.

7 Loop bench
============

The loop bench is a command (benches/loop.py) that simulates the corner's
transistors through the header and netlist that signoff gives it. One whole
transistor loop run takes over 30 minutes a corner, so the two runs of the
specification serve in its place, and each figure names its run.

* The oscillator search runs ring, ring bias, DAC and bias alone with every
  candidate code in one stepped run, picks the band by the DR-1 rule and fits
  frequency, Kv and K_dac. The preset code is then checked on the whole core
  and corrected until it lies within 50 ppm (preset_error_ppm, row
  preset_accuracy), and the trim is set from the fitted gains by the logic's
  law.
* The settling run keeps the transistor PFD, pump, OTA resistor, sampler,
  bias and the accumulator RTL in d_cosim, with an oscillator fitted at the
  same corner and the divider's own output stage on fb. It starts with the
  feedback about 100 ps late, in the start gear that the preset's accuracy
  allows, and runs until the mean skews of the last two 10-cycle windows
  differ by under 1 ps (settling_drift) and each window spans under 4 ps
  (settling_swing), or a cap on cycles is reached. Its figures are
  "schematic with fitted oscillator".
* The ten-cycle run is the whole transistor loop with the accumulator RTL,
  started from the settling run's end state (codes, vctrl and phase). It
  requires exactly N ring periods in each of ten cycles, the DAC and vctrl to
  move the right way and the skew's magnitude to fall, and it gives the spur
  and the power. It costs about 1000 s of CPU, so the sign-off run makes it
  at ratio 20, where the spur and power rows are set, and make ten-cycles
  makes it at ratio 10 (doc/results/ten_cycles.log).
* The model is applied to the same phase step as the settling run and its
  skew is compared with the settling run's (model_error_pct).

8 Results
=========

The loop results of this version are listed in the following table. Each
comes from the loop bench at that corner and ratio in the whole sign-off run
of commit 4823e87 (schematic, and schematic with fitted oscillator for the
settling run). The ten-cycle run is made at ratio 20 only in that run. No
figure in it is a jitter figure.

=============================================== ============= ============= ============= ============ ==========================
Figure, ratio 10 / 20                           tt            ss            ff            Limit        Run
=============================================== ============= ============= ============= ============ ==========================
trim set from the fitted gains                  8 / 9         9 / 11        5 / 9         0 to 15      loop, fit
preset error (ppm)                              31 / 48       12 / 8        34 / 74       at most 100  loop, preset checks
held cycles                                     26 / 26       26 / 40       27 / 27       at least 20  loop, settling run
static phase error (ps)                         2.3 / 2.6     2.4 / 0.8     0.9 / 0.7     at most 10   loop, settling run
settling drift (ps)                             0.71 / 0.37   0.96 / 0.83   0.92 / 0.00   at most 1    loop, settling run
settling swing (ps)                             3.6 / 3.8     3.0 / 2.2     3.7 / 3.6     at most 4    loop, settling run
model against settling run (%)                  5.7 / 5.7     6.3 / 6.0     7.4 / 6.1     at most 20   loop, model
reference spur at ratio 20 (dBc)                -44.5         -59.6         -62.4         at most -35  ten-cycle runs
reference spur, settling run (dBc)              -65.4 / -58.8 -71.0 / -60.4 -58.2 / -58.3 none         loop, settling run
ten cycles of exactly N periods, ratio 20       yes           yes           yes           every cycle  ten-cycle runs
correction of the right sign, ratio 20          no            yes           yes           yes          ten-cycle runs
power locked at ratio 20 (mW)                   1.42          1.16          1.83          at most 12   ten-cycle runs
=============================================== ============= ============= ============= ============ ==========================

At tt, ratio 20, the loop locked at DAC code 2624, on the middle carry
2623/2624. The ten-cycle run started 11.1 ps early, the accumulator stepped
the code across that carry, and the carry glitch moved the ring for a cycle,
so the skew passed zero by 15.2 ps and the correction row misses there
(design note "Ten-cycle run across a DAC middle carry"). The glitch is about
11 fC at the largest carry with the DAC at four times its first current, the
same share of the ring's sum current as before, and stays open. make
ten-cycles ran the loop at ratio 10 with its ten-cycle run on the cells of
commit 4823e87 (doc/results/ten_cycles.log, schematic). Every corner met
both ten-cycle rows: the runs started 11.3, 11.5 and 8.7 ps early at tt, ss
and ff, passed zero by 5.2, 4.4 and 5.3 ps, and read spurs of -70.9, -67.4
and -63.5 dBc and a power of 0.89, 0.79 and 0.98 mW. The spur limit is set
at 5 GHz (ratio 20).

The plot doc/plots/lock.png shows the settling run at tt, ratio 20
(generated by doc/plots/make_plots.py from that run). Settling runs of 80
cycles with the preset 10 LSB high and low at tt, ratio 20, settle at cycles
74 and 76 and end 0.001 ps apart (make preset-offsets), on the cells of
commit 9e2a146, before the ring bias and DAC were scaled.

A loop bench run took 7 to 8 CPU-minutes at ratio 10 and 20 to 29 at ratio
20 in that run, about 13 to 16 of them in the ten-cycle run of the whole
transistor core. At ff, ratio 20, ngspice stopped the settling run on a
breakpoint of its edge windows, and the bench made it again with the windows
1 ps later (design note "Settling run stopped at an edge-window
breakpoint"). The whole .ci/run of that commit took 199.4 CPU-minutes,
faults and the logic's flow included, on an otherwise idle machine, within
its 200 CPU-minute budget but with no margin.

9 Jitter estimate
=================

The jitter estimate runs in the model bench at ss (0.665 V, 125 C), ratio 20,
at the trim that the model sets there (12). The ring's impulse sensitivity
comes from 20 charge kicks of 0.5 fC in one transient of the ring with its
bias, ring bias and DAC, and its device noise from .noise with the output
stage held at 16 phases of the cycle. The ring bias, DAC and bias noise is
the .noise of pbias and nbias referred to vctrl through the fitted Kv, and
the pump and OTA noise is the .noise current into the ripple node. The
divider, PFD and sampler add the ring's white timing noise over their own
delays, with the PFD reset pulse simulated at the corner, and the reference
is a flat -150 dBc/Hz floor. Each source is shaped by its transfer function
through the fitted loop model and integrated from 1 to 125 MHz. The
bang-bang limit cycle comes from the per-cycle model at the noise that the
estimate itself finds. The figures are an estimate, not a measured jitter,
and no transient run here gives random jitter.

The shares by source are listed in the following table against the jitter
budget of the Gorelock architecture, section 5 (model estimate, model bench
at ss in the sign-off run of commit 4823e87).

=============================== ============= ===========
Source                          Estimate (ps) Budget (ps)
=============================== ============= ===========
ring                            1.48          2.5
ring bias and DAC current noise 2.78          2.0
pump and OTA resistor           1.40          1.5
bang-bang limit cycle           0.26          1.0
divider, PFD and sampler        0.05          0.5
reference                       0.13          0.5
total (rms sum)                 3.46          3.7
=============================== ============= ===========

The total meets the 5 ps row and the 4 ps stretch row. The ring bias and
DAC part is still above its share. Its branches run at four times the
current of the first design at the same current ratios, and the hold pass
gates are gone, so pbias carries 4.8 nV/sqrt(Hz) at 10 MHz against 10.2
(design note "Ring bias scaled by four for noise"). The first design gave
5.63 ps in total. The sampler sees 3.6 ps rms of timing noise in this
estimate, at which the phase margin at ratio 20 is 70.1 deg (the margin rows
use 1 ps). The plot doc/plots/phase_noise.png shows the phase noise by source
(generated by doc/plots/phase_noise.py from the jitter.json of the model
bench at ss in that sign-off run).

10 Wake and relock
==================

Standby keeps the band, trim and DAC codes in the logic and no analog level.
The ring stops in its stages, the ring bias cuts its base and V2I branches,
the DAC stops at its common source rail with its 4 uA reference running, and
the OTA resistor runs on and holds vctrl at vref through R, 2.28 mV above
vref at tt as in lock. The load inverters of the ring are cut from the supply
in standby. With no hold left, pbias rises 207 mV and nbias falls 173 mV in
standby, and the diodes set both again at wake. The standby bench averages
the supply over 1.5 to 4.5 ns after standby is asserted and reads 28.0 uW at
tt against the 50 uW row, with the ring stopped at 0.46 mV of swing (standby
bench, schematic, sign-off run of commit 4823e87). The draw rises after that
window while pbias and nbias settle, so a longer standby draws more than this
figure.

The model bench wakes the bias, OTA resistor, pump, ring bias, DAC and ring,
wired as in pll_core, at the band and code of each ratio from two states: a
standby of 0.6 ns after a running ring, and the standby operating point,
which every node reaches after a long standby. It then sweeps the per-cycle
model from wake over ratios 10 and 20, 17 wake phases across two oscillator
periods and held-code offsets of 0, plus and minus 0.1 % and 0.5 %, with the
worse wake of the two added. The error is taken against the oscillator fit at
the same codes, moved by Kv times the OTA's rest offset. The figures are
listed in the following table (transistors, schematic, for the wake; model
for relock; model bench at each corner in the sign-off run of commit
4823e87).

========================================== ============ ============= ============= ===========
Figure                                     tt           ss            ff            Limit
========================================== ============ ============= ============= ===========
error 5 ns after a short standby, N 10/20  209 / 126    -103 / 181    553 / 113     within 100
error 5 ns after a long standby, N 10/20   -307 / -470  -1544 / -504  9539 / 17476  within 100
relock, N 10 / 20 (us)                     0.34 / 0.36  0.43 / 0.41   0.64 / 1.03   at most 0.5
wake cases not settled, of 170             0            0             68            none
========================================== ============ ============= ============= ===========

Relock is the phase settling of the model from wake, not the time to
clk_out. clk_out stays gated after wake until the lock detector sets locked,
which takes at least the cycles given in section 13.

The ring restarts within 0.33 ns of wake in every run. After a short
standby the ring is within 20 ppm of the same ring never stopped at tt, and
most of the error against the fit is the fit's own (+141 ppm at ratio 20 and
+202 ppm at ratio 10 at tt, design note "Wake error against the oscillator
fit"). After a long standby the DAC's sources take their channel charge from
the filtered source gate at wake, and at ff its reference diode and cascode
gate come back 33 and 53 mV high and fall by about 0.5 mV a nanosecond, so
the ring wakes 1 to 2 % fast (design notes "DAC current after a long standby"
and "Ring fast after a long standby at ff"). wake_error_5ns misses at every
corner, and relock misses at ff, where 68 of the 170 cases do not settle
within the sweep. Relock meets its row at tt and ss. The accumulator records
an extreme only after DWELL cycles in a gear, so the first gear shift after
wake no longer gives back half of the held offset (design note "Extreme
recorded only after the dwell").

11 Wire loads doubled
=====================

On ASAP7 no analog block is drawn, so every wire load doubled from 0.15 fF to
0.3 fF stands in for layout.

.. generated by doc/tables/wire_table.py, not edited by hand

The figures with every wire load at 0.15 fF and at 0.3 fF are listed in the
following table, from the sign-off run of commit 4823e87. The run column names
the bench folders of that run's build tree (build/signoff/gorelock), or the
values.csv rows where a folder is missing.

========================== ====== ======= ====== ====== =============================================
Figure                     Corner 0.15 fF 0.3 fF Change Run
========================== ====== ======= ====== ====== =============================================
bandwidth, N = 10 (MHz)    tt     10.428  10.404 -0.024 spec/model/tt, spec/model/tt_wire_cap_3e-16
bandwidth, N = 10 (MHz)    ss     11.048  10.986 -0.063 spec/model/ss, spec/model/ss_wire_cap_3e-16
bandwidth, N = 10 (MHz)    ff     11.408  10.905 -0.503 spec/model/ff, spec/model/ff_wire_cap_3e-16
bandwidth, N = 20 (MHz)    tt     9.999   9.923  -0.076 spec/model/tt, spec/model/tt_wire_cap_3e-16
bandwidth, N = 20 (MHz)    ss     10.987  10.899 -0.089 spec/model/ss, spec/model/ss_wire_cap_3e-16
bandwidth, N = 20 (MHz)    ff     9.940   9.925  -0.014 spec/model/ff, spec/model/ff_wire_cap_3e-16
phase margin, N = 10 (deg) tt     62.471  62.411 -0.060 spec/model/tt, spec/model/tt_wire_cap_3e-16
phase margin, N = 10 (deg) ss     62.267  62.236 -0.031 spec/model/ss, spec/model/ss_wire_cap_3e-16
phase margin, N = 10 (deg) ff     63.532  62.464 -1.068 spec/model/ff, spec/model/ff_wire_cap_3e-16
phase margin, N = 20 (deg) tt     63.170  63.105 -0.065 spec/model/tt, spec/model/tt_wire_cap_3e-16
phase margin, N = 20 (deg) ss     63.319  63.299 -0.020 spec/model/ss, spec/model/ss_wire_cap_3e-16
phase margin, N = 20 (deg) ff     64.943  64.926 -0.017 spec/model/ff, spec/model/ff_wire_cap_3e-16
static phase error (ps)    tt     2.63    3.17   +0.53  spec/offset/tt, spec/offset/tt_wire_cap_3e-16
static phase error (ps)    ss     4.32    5.20   +0.88  spec/offset/ss, spec/offset/ss_wire_cap_3e-16
static phase error (ps)    ff     1.51    1.97   +0.46  spec/offset/ff, spec/offset/ff_wire_cap_3e-16
========================== ====== ======= ====== ====== =============================================

The table was generated by doc/tables/wire_table.py (make wire-table) from
that run. The OTA resistor and the charge pump move the figures least of the loop's
blocks. Doubling the loads of the OTA resistor alone moves the bandwidth by
+0.6 kHz and the margin by -12 mdeg at tt, mostly through its output node
(out, -25 mdeg), while its mirror node moves the margin the other way
(+15 mdeg). In the charge pump only the output node moves the figures
(+0.4 kHz, -25 mdeg), and Icp does not move. The change with every load
doubled comes from Kv, which falls by 0.6 to 0.8 % at tt, so from the ring,
ring bias and DAC (make wire-blocks, doc/results/wire_blocks.md, schematic).

12 Static phase error under mismatch
====================================

The offset bench holds the sampler, PFD, pump at trim 8, OTA resistor and
bias, wired as in pll_core. As in the loop bench, ref comes from a 20 ps
ramp through two kit INVx2 stages and carries the logic's clock input (one
kit INVx1), and fb comes from the divider's own output stage into one kit
INVx1 input. Every transistor of those blocks, the kit gates inside the
sampler included, carries a threshold offset drawn
at seeds 1 to 32 with sigma = 29 mV / sqrt(nfin x L / 20 nm), a Pelgrom
coefficient of 1.1 mV um over 70 nm of effective width a fin. For each seed
a search moves the fb edge until the sampler's decisions flip, to 0.25 ps at
the core's pins. That skew is where the integral path settles, because the
PFD and pump only move vctrl there, which the DAC absorbs. The figure is the
larger of the worst seed and the magnitude of the mean plus three sigma.

The results are listed in the following table (transistors, schematic,
offset bench at each corner and wire load in the sign-off run of commit
4823e87; negative means fb leads).

================ =========== ========= ========== ============= ============
Corner, wire     Figure (ps) Mean (ps) Sigma (ps) Worst seed    Nominal (ps)
================ =========== ========= ========== ============= ============
tt, 0.15 fF      2.63        -0.60     0.68       -2.03 (18)    -0.29
tt, 0.3 fF       3.17        -0.92     0.75       -2.36 (18)    -0.70
ss, 0.15 fF      4.32        -1.12     1.07       -3.44 (18)    -0.82
ss, 0.3 fF       5.20        -1.64     1.19       -4.15 (18)    -1.26
ff, 0.15 fF      1.51        -0.22     0.43       -1.01 (2)     -0.15
ff, 0.3 fF       1.97        -0.46     0.50       -1.40 (18)    -0.32
================ =========== ========= ========== ============= ============

The bias cell lost its DAC output switch and its DAC output grew to four
units, so the later blocks draw other offsets from the same seeds than in
the run of 9e2a146, and the figures fell by 0.1 to 0.2 ps. At ff seed 32 found no start point of its own
and takes the nominal one as its nodesets.

Every figure meets the 10 ps row with its wire loads doubled. These figures,
and the 10 ps row, hold for the reference drive and fb load given above. The
sampler compares fb against ref while ref also clocks its tail, so it flips
at zero skew only for equal edges. A faster ref edge (a stronger reference
buffer) or a larger fb load (a logic input larger than one INVx1) moves the
flip further toward fb leading and widens its spread under mismatch.

13 Power-up and standby timing
==============================

The sequence after reset and on wake is given in reference cycles of 4 ns in
the following table, from the logic's constants (rtl/gorelock_pkg.sv) and
the logic bench.

================================ ======================= ========================================
Phase                            Cycles                  Note
================================ ======================= ========================================
bias settle after reset          36,000 (144 us)         BIAS_SETTLE
band search                      4 windows of 256        DAC at zero, CODE_SETTLE of 8 a code
DAC search                       8 windows of 256        upper 8 DAC bits
gain count and trim              2 windows of 512        codes GAIN_DELTA (1024) apart
divider release to pump enable   1                       PFD held clear until the release
gear ladder to lock              rest of the cold start  16, 4, 1, 1/4, 1/16 LSB, DWELL of 16
standby entry                    GATE_CLOSE (2), then    output gate closed before the ring stops
                                 stby
wake                             WAKE_SETTLE (4), then   ring running before the divider release
                                 release, then 1
output gate after wake           locked, then 1          clk_out gated until locked is set
================================ ======================= ========================================

Calibration starts 144 us after reset. The DAC's source filter (about 8 us)
sets the wait: in the power-up bench the ring current is within 100 ppm of
its final value 80, 100 and 61 us after the supply ramp at tt, ss and ff
(doc/results/powerup.md, transistors, schematic), and the wait holds that at
ss with 44 % to spare. A ratio written during the wait does not cut it
short. A cold start to lock then takes the wait and about 4,700 cycles
(18.8 us) at tt, ratio 20, in the logic bench on the recorded tt model
(cold_lock_case).

After wake the loop closes in WAKE_GEAR (the 1 LSB gear). The accumulator
leaves a gear only after DWELL (16) cycles in it, the lock detector sets
locked only after LOSS_HOLDOFF (64) cycles in the 1/16 LSB gear, and out_en
follows locked by one cycle. clk_out therefore stays gated for at least
WAKE_SETTLE + 2 x DWELL + LOSS_HOLDOFF reference cycles after wake.

14 Logic layout
===============

gorelock_ctrl is taken from its RTL to a routed layout by the stock OpenROAD
flow scripts on the asap7 platform (flow/config.mk, run by the flow bench
benches/flow.py). Yosys with its slang front end maps it to 2,708 cells,
411 of them flip-flops with asynchronous set and reset, and the floorplan
adds a tie cell for each unused set pin. The die is 28 um square at a
placement density of 0.72, routed on M2 to M5. The flow repairs timing at
the slow (WC) and fast (BC) library corners together, with a hold margin of
10 ps, and the constraints (flow/gorelock_ctrl.sdc) are read again once the
clock tree is built.

The constraints put the reference at 4 ns and the feedback clock at 1.35 ns,
the fastest feedback during the band search at ratio 10. The Gray-coded count
crosses from fb to ref under a max delay of one fb period with no hold
check. The register bus is timed against the reference, the analog controls
leave with an output delay of 100 ps, and early arrives 20 to 100 ps after
the rising reference edge, the sampler's clock-to-output, into its capture
flip-flop on the falling edge. Every timing run applies a 5 % derate.

The figures below are timed on the routed layout with the parasitics that
OpenRCX extracts in the flow, each library corner loaded alone (extracted
layout, flow bench).

.. flow table begin

=========================== =========== =========== ===========
Figure                      Slow corner Fast corner Limit
=========================== =========== =========== ===========
detailed-route violations   0                       0
worst setup slack (ns)      0.4226      0.8888      at least 0
worst hold slack (ns)       0.0143      0.0115      at least 0
=========================== =========== =========== ===========

.. flow table end

The plot doc/plots/routed_logic.png shows the routed metals M2 to M5
(generated by flow/picture.py from the flow's GDS, make flow). The planted
flow fault leaves a hold margin of -200 ps in the settings, a value meant for
exploration runs, and repair then leaves the register bus inputs 60 ps short
of hold at the slow corner and 16 ps at the fast one. Dropping only the fast
corner from the repair is not caught in this logic, because no path holds at
the slow corner and misses at the fast one (design note "Fast corner dropped
from the flow, not caught"). One flow run takes about 12 to 16 CPU-minutes,
mostly in the first two iterations of the detailed router.

15 Block swaps
==============

The loop was run at tt, ratio 20, on behavioural blocks with the accumulator
RTL, and then with each block group alone on transistors (make swaps,
doc/results/swaps.md, schematic). Every group held lock after a 100 ps phase
step and settled within 14 cycles, with a settled phase error of 1.5 to
8.8 ps against 2.3 ps on behavioural blocks. The integral DAC and the ring
bias can only be swapped together with the transistor ring, because the
behavioural ring reads a current that only the behavioural ring bias makes.
The record of 24 cycles after the step is short, and in the pump, DAC and
ring runs the code still moved by 10 LSB over the last 10 cycles, so their
phase errors are not settled static errors. The PFD group ran before the
PFD's clear was added.

16 Sign-off rows
================

.. results table begin

.. generated by doc/tables/results_table.py, not edited by hand

Every row of the sign-off configuration is listed in the following table with
its figure at each corner where it runs, from the sign-off run of commit
4823e87 (values.csv of its build tree). A figure outside its limit is marked
missed, and the pending list gives its reason.

============================================== =============== ============== ================== ====================== =========================================== ==========
Row (unit)                                     tt              ss             ff                 Limit                  Source                                      Bench
============================================== =============== ============== ================== ====================== =========================================== ==========
range_low (GHz)                                1.46            1.891          1.252              at most 2.5            schematic                                   vco
range_high (GHz)                               6.428           6.476          6.422              at least 5             schematic                                   vco
band_overlap (%)                               46.35           45.72          36.95              at least 10            schematic                                   vco
bandwidth_n10 (MHz)                            10.43           11.05          11.41              8 to 16                model                                       model
bandwidth_n20 (MHz)                            9.999           10.99          9.94               8 to 16                model                                       model
phase_margin_n10 (deg)                         62.47           62.27          63.53              at least 55            model                                       model
phase_margin_n20 (deg)                         63.17           63.32          64.94              at least 55            model                                       model
jitter (ps)                                                    3.459                             at most 5              model estimate                              model
jitter_stretch (ps)                                            3.459                             at most 4 (stretch)    model estimate                              model
relock (us)                                    0.36            0.428          1.028 (missed)     at most 0.5            model                                       model
relock_stretch (us)                            0.36            0.428          1.028              at most 0.25 (stretch) model                                       model
prop_cap (fF)                                  145.7           166.7          124.7              reported (stretch)     schematic                                   model
prop_area (um2)                                121             131.5          110.5              reported (stretch)     estimate                                    model
lock_tt (cycles), ratio=10                     26                                                at least 20            schematic, fitted oscillator (settling run) loop
lock_tt (cycles), ratio=20                     26                                                at least 20            schematic, fitted oscillator (settling run) loop
lock (cycles), ratio=10                        26              26             27                 at least 20            schematic, fitted oscillator (settling run) loop
lock (cycles), ratio=20                        26              40             27                 at least 20            schematic, fitted oscillator (settling run) loop
model_agreement (%), ratio=10                  5.709           6.266          7.422              at most 20             model against the settling run              loop
model_agreement (%), ratio=20                  5.661           5.976          6.101              at most 20             model against the settling run              loop
static_phase_error_loop (ps), ratio=10         2.329           2.374          0.8587             at most 10             schematic, fitted oscillator (settling run) loop
static_phase_error_loop (ps), ratio=20         2.631           0.7679         0.6634             at most 10             schematic, fitted oscillator (settling run) loop
spur (dBc), ratio=20                           -44.5           -59.56         -62.36             at most -35            schematic (ten-cycle run)                   loop
power (mW), ratio=20                           1.425                                             at most 12             schematic (ten-cycle run)                   loop
static_phase_error (ps)                        2.633           4.321          1.508              at most 10             schematic                                   offset
standby_power (uW)                             27.99                                             at most 50             schematic                                   standby
bandwidth_n10_wire2x (MHz), wire_cap=3e-16     10.4            10.99          10.9               8 to 16                model                                       model
bandwidth_n20_wire2x (MHz), wire_cap=3e-16     9.923           10.9           9.925              8 to 16                model                                       model
phase_margin_n10_wire2x (deg), wire_cap=3e-16  62.41           62.24          62.46              at least 55            model                                       model
phase_margin_n20_wire2x (deg), wire_cap=3e-16  63.1            63.3           64.93              at least 55            model                                       model
static_phase_error_wire2x (ps), wire_cap=3e-16 3.166           5.199          1.97               at most 10             schematic                                   offset
logic_bench (checks)                           0                                                 at most 0              RTL                                         logic
logic_cases (cases)                            31                                                at least 6             RTL                                         logic
reset_unknowns (outputs)                       0                                                 at most 0              RTL                                         logic
route_violations (markers)                     0                                                 at most 0              routed logic                                flow
setup_slack_slow (ns)                          0.4189                                            at least 0             routed logic                                flow
hold_slack_slow (ns)                           0.0189                                            at least 0             routed logic                                flow
setup_slack_fast (ns)                          0.8881                                            at least 0             routed logic                                flow
hold_slack_fast (ns)                           0.0139                                            at least 0             routed logic                                flow
out_gate_pulse (%)                             49.77           49.58          49.98              at least 40            schematic                                   outbuf
out_edge_rise (ps)                             10.45           15.71          7.218              at most 30             schematic                                   outbuf
out_edge_fall (ps)                             8.688           12.13          6.456              at most 30             schematic                                   outbuf
ota_pulse_area (%)                             0.116           -0.779         0.466              -5 to 5                schematic                                   model
gear_settled_n10 (flag)                        1               1              1                  at least 1             model                                       model
gear_settled_n20 (flag)                        1               1              1                  at least 1             model                                       model
pump_match (%)                                 1.299           4.526          0.5792             at most 5              schematic                                   pump
dac_dnl (LSB)                                  0.1138          0.1811         0.09467            at most 0.5            schematic                                   dac
dac_monotonic (flag)                           1               1              1                  at least 1             schematic                                   dac
dac_full_scale (ratio)                         15.53           15.41          15.57              14.4 to 17.6           schematic                                   dac
preset_accuracy (ppm), ratio=10                31.36           11.7           34.04              at most 100            schematic (preset checks)                   loop
preset_accuracy (ppm), ratio=20                47.67           8.15           74.2               at most 100            schematic (preset checks)                   loop
ten_cycle_count (flag), ratio=20               1               1              1                  at least 1             schematic (ten-cycle run)                   loop
ten_cycle_correction (flag), ratio=20          0 (missed)      1              1                  at least 1             schematic (ten-cycle run)                   loop
settling_drift (ps), ratio=10                  0.7084          0.9631         0.9194             at most 1              schematic, fitted oscillator (settling run) loop
settling_drift (ps), ratio=20                  0.369           0.8302         0.001894           at most 1              schematic, fitted oscillator (settling run) loop
settling_swing (ps), ratio=10                  3.604           3.048          3.698              at most 4              schematic, fitted oscillator (settling run) loop
settling_swing (ps), ratio=20                  3.778           2.205          3.552              at most 4              schematic, fitted oscillator (settling run) loop
fit_drift (ps), ratio=10                       -0.6219         0.4578         -0.7651            -2 to 2                schematic, fitted oscillator (settling run) loop
fit_drift (ps), ratio=20                       -1.374          1.219          3.385 (missed)     -2 to 2                schematic, fitted oscillator (settling run) loop
dac_mismatch_dnl (LSB)                         0.2081                                            at most 0.5            schematic                                   offset_dac
dac_mismatch_monotonic (seeds)                 0                                                 at most 0              schematic                                   offset_dac
wake_error_5ns (ppm)                           -470.5 (missed) -1544 (missed) 1.748e+04 (missed) -100 to 100            schematic                                   model
standby_ring_stopped (flag)                    1                                                 at least 1             schematic                                   standby
band_overlap_tt (%)                            46.35                                             at least 10            schematic                                   vco
bandwidth_n10_tt (MHz), wire_cap=3e-16         10.4                                              8 to 16                model                                       model
bandwidth_n20_tt (MHz), wire_cap=3e-16         9.923                                             8 to 16                model                                       model
============================================== =============== ============== ================== ====================== =========================================== ==========

.. results table end

17 Open items
=============

The rows and parts not met or not built are in signoff/pending with their
reasons. The main ones are the ring's error after a long standby, which sets
wake_error_5ns at every corner and relock at ff, the DAC's carry glitch,
which misses the ten-cycle correction at tt, ratio 20, and the CPU of the
wake runs. The ten-cycle record at ratio 10, the pump's match at ss with the
passives at 0.85 and the vco bench at ff with the passives at 1.15 are listed
there too. make blocks was not run again on the scaled ring bias and DAC, so
section 3 holds the crossings of the first design, except Kv at plus and
minus 60 mV (design note "V2I tails out of saturation at ss and -40 C"),
and the block swaps of section 15 were made on the first design too.
