.. ============================================================================
.. datasheet.rst    gorelock tile PLL datasheet
.. ============================================================================

=================
gorelock datasheet
=================

1 Design
========

gorelock multiplies a 250 MHz reference by N = 10 to 20 and drives a 20 fF
tile clock root at 2.5 to 5.0 GHz. The supply is 0.7 V plus or minus 5 % and
the range is -40 to 125 C, on the ASAP7 predictive FinFET models, before
layout. The ring runs at the output frequency, so there is no post-divider.

The loop is a hybrid. A tri-state PFD drives a current-steering pump of
(8 + trim) x 1 uA into a unity-gain OTA whose Gm is the loop resistor
(R = 1/Gm, near 44 kOhm at tt), with a 40 fF ripple capacitor on vctrl and no
integrating capacitor. This is the scaled-current active resistor of "Design
of Compact Frequency Synthesizer for Self-Calibration in RF Circuits",
section 4.3. The integral path is digital: a StrongARM bang-bang sampler
compares the same reference and feedback edges, an accumulator clocked by the
reference integrates its decisions on a gear ladder of 16, 4, 1, 1/4 and 1/16
LSB, and a 12-bit current DAC adds its current to the ring bias.

The oscillator is a four-stage pseudo-differential ring of current-starved
cells with a 3-bit switched-load band code. The divider is a chain of four
TSPC 2/3 cells with range extension and a retimed feedback output, after
"Phase Locked Loop Analysis and Design", section 6.1. A gated CMOS buffer,
retimed on the ring's low phase, drives the clock root.

2 Blocks
========

Each leaf block is one SPICE subcircuit in cells/. The parents ring, divider
and pll_core hold instances only. The blocks are listed in the following
table with their ports besides vdd and vss.

============== ========================================================== ==========================================
Block          Ports                                                      Function
============== ========================================================== ==========================================
bias           stby vref ipump idac iband iota iv2i                       constant-gm and compensated references
pfd            ref fb up upb dn dnb                                       tri-state PFD, delayed reset
charge_pump    up upb dn dnb trim3..trim0 en ibias out                    (8 + trim) x 1 uA, steered
ota_resistor   vref out en ibias                                          unity-gain OTA, R = 1/Gm, 40 fF ripple cap
ring_stage     inp inn outp outn band2..band0 stop pbias nbias            starved delay cell, band loads, stop switch
ring_bias      vctrl vref idac iband iv2i stby pbias nbias                filtered base, DAC sum, vctrl path
integral_dac   dac11..dac0 en ibias iout                                  4 thermometer MSBs, 8 binary LSBs
sampler        ref fb early                                               StrongARM with SR hold latch
div23          clk p modin rstb modout out                                TSPC 2/3 cell
div_ext        clk ratio4..ratio0 rst mod0 mod3 ck p3..p0 modin2 rstb fb  range extension, reset, fb retiming
out_buffer     in gate out                                                retimed gate, taper into 20 fF
============== ========================================================== ==========================================

The analog top pll_core has the ports in the next table.

================================================ ========= =======================================
Port                                             Direction Meaning
================================================ ========= =======================================
ref                                              in        250 MHz reference
clk_out                                          out       tile clock root
fb, early                                        out       feedback clock and sampler decision
band[2:0], dac[11:0], trim[3:0], ratio[4:0]      in        codes from the logic
cp_en, stby, div_rst, out_en                     in        pump on, standby, divider reset, gate
================================================ ========= =======================================

3 Frequency plan
================

Band code 0 is the slowest band (all loads in) and code 7 the fastest. Within
a band the DAC moves the ring by 58 to 69 % of the band bottom, so each band
spans at least 2.6 times the step to its neighbour. The band table at the
typical corner is given below, from the vco bench (schematic, tt, vctrl at
vref, bias cell included).

==== ============== ============== ============ ===============
Band DAC 0 (GHz)    DAC 4095 (GHz) Kv (GHz/V)   K_dac (kHz/LSB)
==== ============== ============== ============ ===============
0    1.645          2.782          0.634        279
1    1.813          3.071          0.702        308
2    2.013          3.414          0.782        344
3    2.272          3.856          0.884        388
4    2.584          4.387          1.008        442
5    3.029          5.110          1.164        511
6    see section 5
7    see section 5
==== ============== ============== ============ ===============

Kv/N is about 65 MHz/V at 2.5 GHz and 60 MHz/V at 5 GHz, below the 100 MHz/V
of the loop design point, which the pump trim must make up (section 6).

4 Loop bench
============

The loop bench is a command (benches/loop.py) that simulates the corner's
transistors through the header and netlist that signoff gives it. It first
searches open loop on the whole transistor core: bands and DAC codes are
stepped through one run to find the band that leaves the target nearest
mid-span, and preset runs on the core, started exactly as the loop will
start, refine the DAC code until its frequency error is under 50 ppm
(preset_error_ppm, limit 100 ppm).

A whole transistor loop run takes over 30 minutes a corner (about 12.8 s of
CPU a simulated nanosecond at 5 GHz), so the two-run scheme of the
specification is used at every corner, and each figure names its run:

* The settling run keeps the transistor PFD, pump, OTA resistor, sampler,
  bias and the accumulator RTL in d_cosim, and replaces the ring, ring bias,
  DAC, divider and buffer by an oscillator fitted at the same corner by the
  same bench (frequency at the preset, DAC slope from the preset runs, Kv from
  a transistor run of ring, ring bias, DAC and bias with vctrl stepped 25 mV
  either side of vref). It starts in the 1 LSB gear with the feedback 100 ps
  late and runs 44 reference cycles. It gives held_cycles, phase_error_ps,
  spur_dbc and dac_travel_lsb.
* The ten-cycle run is the whole transistor loop with the accumulator RTL,
  started in lock with the feedback 20 ps late. It gives ten_count_ok (every
  cycle holds exactly N ring periods), ten_sign_ok (vctrl rises and the
  feedback edge moves earlier) and power_mw.

Every run starts from the transient operating point of the same deck with the
PFD and divider left out, because their dynamic flops give the whole core no
DC solution (doc/notes/16-pfd-operating-point-in-core.md).

5 Results
=========

The results are listed in the following table. All are schematic figures.
Jitter is not estimated yet, and no figure here is a jitter figure.

======================================== =============== =========== ===========================
Figure                                   Value           Limit       Run
======================================== =============== =========== ===========================
standby draw, tt                         16.3 uW         50 uW       standby bench
ring swing in standby, tt                0.3 uV          under 50 mV standby bench
pbias and nbias held in standby, tt      +10 mV, -7 mV   none        standby bench
core power open loop at 5.17 GHz, tt     0.82 mW         none        standby bench, active part
shortest clk_out pulse, gate toggled, tt 49.8 %          40 %        outbuf bench
clk_out rise and fall, 20 fF, 5 GHz, tt  10.4 ps, 8.6 ps 30 ps       outbuf bench
======================================== =============== =========== ===========================

6 Open items
============

The rows and parts not met or not built are in signoff/pending with their
reasons. The main ones are the phase-domain model (bandwidth, phase margin,
jitter and relock rows), the offset bench under mismatch, the control logic
with its bench and flow, and the Kv shortfall named in section 3.
