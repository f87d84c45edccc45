.. ============================================================================
.. design_review.rst    faults found in the plan and their coverage
.. ============================================================================

=============================
gorelock design review record
=============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a concrete case.
The coverage column names the test or run that holds the fix, or says that the
part is not built yet, in which case the finding is also a row of the pending
list (signoff/pending).

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Band search at DAC mid-scale keeps the band whose middle lies just
       below the target, so about a third of targets raise band_fail although
       the next band covers them.
     - serious
     - Count with the DAC at zero, keep the fastest band whose bottom is below
       the target, then one more window picks the band that leaves the target
       nearer mid-span.
     - Logic bench case dr1_sweep_case at tt, ss and ff (the target across
       one band step in 2 % steps, and in 1 % steps in make logic-sweeps,
       recorded in doc/results/logic_sweeps.md), with band_fail_case for a
       target that no band reaches.
   * - DR-2
     - Loop closed with the DAC at mid-scale starts up to 12 % off frequency;
       the OTA saturates, the sampler is no frequency detector and the
       accumulator runs to a rail.
     - serious
     - Counted binary search of the DAC's upper bits before the loop closes,
       to one count of a 256-cycle window.
     - Logic bench case dr2_sweep_case at tt, ss and ff (closure error from
       -12 % to +12 % in 6 % steps, 1 % in make logic-sweeps). The transistor
       loop bench starts from an open-loop search of its own, checked on the
       whole core (row preset_accuracy).
   * - DR-3
     - A single gear shift from 16 LSB to 1/16 LSB leaves a residue that the
       last gear takes 256 decisions to clear, so the equal-decision rule
       trips after most shifts.
     - serious
     - Gear ladder 16, 4, 1, 1/4, 1/16 LSB, shifting after 16 cycles and a
       sign change, the equal-decision rule armed only in the last gear.
     - Accumulator unit test (gear ladder never skips a gear, no shift before
       16 cycles), logic bench case dr3_long_run_case (10,000 cycles in lock at
       every corner in make logic-sweeps, no loss declared), and the model
       rows gear_settled_n10 and gear_settled_n20.
   * - DR-4
     - Wake from standby starts up to one oscillator period off with held
       codes that drift with temperature, so the lock gear cannot absorb it
       in time.
     - serious
     - Wake into the 1 LSB gear, hold off the equal-decision rule, stop the
       ring inside its stages so that the ring bias stays charged.
     - Standby bench (ring stopped inside its stages, bias kept). The model
       bench wakes the ring, ring bias, DAC and bias on transistors at each
       corner and sweeps the per-cycle model over ratios 10 and 20, 17 wake
       phases and held-code offsets of 0, +-0.1 % and +-0.5 % (row relock).
       Both miss: the ring is 288 to 827 ppm off 5 ns after wake (row
       wake_error_5ns) and relock exceeds 1 us in some cases (pending).
   * - DR-5
     - A 250 ns transistor loop run moves the DAC by only a few LSB, so its
       figures would report the preset's accuracy rather than a settled loop.
     - serious
     - Preset DAC code from a short open-loop search on the same transistor
       ring and divider (error under 100 ppm, printed), accumulator RTL in the
       deck, start in the 1 LSB gear, judge the last 20 cycles.
     - Loop bench prints preset_error_ppm (row preset_accuracy) and
       dac_travel_lsb. Because one whole transistor run passes 30 minutes,
       the bench uses the two-run scheme (design note "Transistor loop run
       over 30 minutes a corner"). Settling runs of 80 cycles with the preset
       10 LSB high and low at tt, ratio 20, end with mean skews of -0.26 and
       -0.05 ps, 0.21 ps apart against 2 ps (make preset-offsets,
       doc/results/preset_offsets.log).
   * - DR-6
     - The trim set trim x D to a constant while Icp = (8 + trim) x 1 uA, so
       only half of a gain spread was corrected.
     - serious
     - (8 + trim) x D = T, clamped to 0 to 15 with trim_limit flagged.
     - Logic bench case dr6_gain_case (gain scaled by 0.7, 1.0 and 2.0 at
       both ratios, loop gain within one trim step of GAIN_TARGET) and
       trim_limit_case (x0.5 and x2.5, flagged). The model bench applies the
       same law at every corner.
   * - DR-7
     - A constant-gm current moves the ring to 0.6 and 2.0 of typical at the
       corner crossings and drift reaches a DAC rail after a few kelvin.
     - serious
     - Band base, DAC and pump from one temperature-compensated reference,
       OTA and vctrl-to-current device on constant-gm, bands 1.9 to 7.0 GHz.
     - Bias bench (reference drift over temperature), vco bench at every
       corner and at three crossings (design note "Ring loads and base
       current for the smaller DAC"). The other blocks' crossing runs and the
       temperature-ramp model case are not run yet (pending).
   * - DR-8
     - The ring current mirrored from a few microamps carries the bias's
       fractional noise unchanged, about 7 to 9 ps rms at the slow corner.
     - serious
     - Ring bias from a filtered node or a large, low gm/Id reference, DAC
       bias filtered, a jitter line of its own.
     - Ring bias structure in ring_bias. The model bench's jitter estimate
       at ss (impulse sensitivity from kicks, .noise of every block, row
       jitter) gives 5.63 ps, 5.23 ps of it from the ring bias and DAC, so
       the ring bias still misses its line (pending, design note "Ring bias
       noise over its jitter share").
   * - DR-9
     - clk_out was never gated, so band search, standby and restart reach the
       tile clock root as wrong frequencies and runt pulses.
     - serious
     - Glitch-free output gate retimed on the ring's low phase.
     - out_buffer gate bench (gate toggled across one ring period, shortest
       pulse at least 40 % of a period). The logic bench checks the gate
       closed through calibration, loss and standby and open in lock (cold
       lock, loss_relock_case, standby_wake_case, ratio_in_lock_case).
   * - DR-10
     - The integral zero at fc/6.4 leaves 66 deg, and below 0.6 ps of sampler
       jitter the slow corner falls under 55 deg.
     - minor
     - The model linearises the sampler at its own estimated jitter and
       reports the margin at half of it.
     - Model phase margin rows at every corner (62.2 to 64.7 deg). The
       margin at half the sampler's estimated jitter is printed beside
       them. The jitter estimate at ss puts the sampler's noise at 5.9 ps,
       at which the margin at ratio 20 would be 68.9 deg; the rows still use
       1 ps.
   * - DR-11
     - Binary DAC LSBs are not monotonic by construction, the first wake
       error can be a whole oscillator period, and the static phase error
       budget counted PFD offset.
     - minor
     - Claims corrected in the plan.
     - DAC bench printing the worst DNL at the major carries (row dac_dnl,
       every corner), the mismatch run of R3-7, and the offset_dac bench
       with 32 seeds at tt (rows dac_mismatch_dnl, dac_mismatch_monotonic).
       The relock sweep starts from a wake error of a whole period.

2 Second review
===============

A second reading of the plan against the specification gave five further
cases. Each was checked with the shortest run that could show it, where a part
exists to run. The cases and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The rule of 32 equal decisions declares loss of lock in normal
       locked operation in the last gear: a supply step of 0.1 % or ring
       noise gives runs of hundreds of equal decisions while the
       proportional path holds the count.
     - serious
     - A long equal run returns the accumulator to a faster gear, and loss
       of lock is declared only if the run persists there or a count window
       misses. The logic bench adds ring noise and supply steps.
     - Logic bench case noise_and_steps_case at tt, ss and ff (ring noise
       and supply steps in lock, no loss declared) and loss_relock_case (a
       3 % ring step is declared lost and relocks).
   * - R2-2
     - The DAC end margin leaves out supply changes after calibration.
     - serious in the plan
     - Measured on the transistor oscillator (ring, ring bias, DAC and bias)
       at tt, band 6, DAC 2048: 4.693, 4.764 and 4.826 GHz at 0.665, 0.7 and
       0.735 V, so the whole supply range moves the ring by 2.8 %, or about
       230 LSB at 581 kHz a LSB. The stage current comes from current
       sources, not from the supply, and each band spans at least 2.6 times
       the step to its neighbour, so a target near mid-span keeps over
       1,000 LSB to either rail.
     - Scratch run of the loop bench's oscillator deck at three supplies
       (recorded here), and logic bench case supply_tracking_case
       (calibrated at one supply extreme, tracked to the other, both
       directions).
   * - R2-3
     - Standby draw and relock assume opposite states of the ring bias.
     - serious
     - ring_bias and integral_dac take standby: ring_bias cuts its branches
       and holds pbias and nbias on 100 fF capacitors through pass gates,
       and the DAC gates its current while its filtered bias keeps its
       charge. The standby bench draws 16.3 uW at tt with the ring stopped,
       pbias held within 10 mV and nbias within 7 mV of their running
       levels after 34 ns.
     - Standby bench (tt) and the model bench's wake runs, which feed the
       relock model. The held pbias drifts 10.8 mV/us at tt and 307 mV/us
       at ss through leakage, and after a long standby the ring wakes 20 %
       slow at tt (design notes "Held bias drifts out within a microsecond
       of standby" and "Ring 20 % slow after a long standby"). Open and
       pending.
   * - R2-4
     - The segmented DAC is not monotonic under mismatch, and no bench
       checks its code transitions.
     - serious
     - A fine section dividing the next coarse element's current, so that
       the DAC is monotonic by construction.
     - Rows dac_dnl and dac_monotonic at every corner and 32 mismatch seeds
       at tt with no seed non-monotonic (make dac-mismatch, see R3-7), and
       in every sign-off run the offset_dac bench over the same 32 seeds at
       the middle and largest carries (rows dac_mismatch_dnl and
       dac_mismatch_monotonic).
   * - R2-5
     - A ratio written during standby has no working outcome: calibration
       with the ring stopped fails, and a stored ratio wakes in the wrong
       band.
     - serious
     - A ratio write in standby, or standby during calibration, marks the
       held codes invalid, and wake with invalid codes runs the full
       calibration. The logic bench runs both sequences.
     - Logic bench cases ratio_in_standby_case and
       standby_in_calibration_case (wake runs the whole calibration).

3 Review of the first loop
==========================

The first transistor loop was read against its netlists and benches/loop.py,
with hand calculations and runs of a few seconds on the sampler and the
reference drivers. Each case was measured again before its fix. The cases,
their fixes and the test or run that holds each are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The integral path was stronger than the proportional path. The DAC
       LSB was 0.59 to 0.83 MHz at 5 GHz, so one LSB of DAC error held 3.5
       to 4.1 ps, the run started in the 1 LSB gear, and the accumulator
       shifted gear at the limit cycle's extreme. After 56 cycles tt sat 10
       to 16 ps late and ss still swung. The band plan missed 2.5 GHz at ff,
       0.665 V, 125 C and failed its operating point at ss, 0.665 V, -40 C.
     - serious
     - DAC full scale 16 uA on a 28 uA base, bands by a switched second
       head and tail and inverter-gate loads that follow the transistor
       corners (design note "Ring loads and base current for the smaller
       DAC"), so K_dac is 0.32 to 0.42 MHz at 5 GHz and one LSB holds 1.0
       to 1.15 ps. The start gear follows the preset's accuracy and a gear
       shift sets the accumulator to the midpoint of its last two extremes
       (design note "Gear ladder residue and the start gear"). The settling
       run goes on until its last two 10-cycle means differ by under 1 ps
       and each window spans under 4 ps, with a cap on cycles (design note
       "Settling rule met by a limit cycle").
     - Rows gear_settled_n10 and gear_settled_n20 (model bench, every
       corner), settling_drift and settling_swing (loop bench, every corner
       and ratio), the DR-5 runs (make preset-offsets), range
       and band_overlap at every corner, and the vco bench at ss, 0.665 V,
       -40 C, at ff, 0.665 V, 125 C and at ff, 0.735 V, 125 C (design note
       "Ring loads and base current for the smaller DAC", make blocks).
   * - R3-2
     - The proportional gain missed 8 MHz at ss, because the OTA pair, the
       vctrl-to-current pair and the constant-gm device were different
       devices, and the loop bench never trimmed.
     - serious
     - OTA input devices and the vctrl-to-current pair on the constant-gm
       unit device (nmos_lvt, 60 nm, 0.5 uA a fin) with degeneration of the
       bias resistor's kind. Kv/N is 94 to 119 MHz/V in the bands in use.
       The loop bench and the model set the trim from the fitted gains by
       the logic's law.
     - Rows bandwidth_n10, bandwidth_n20, phase_margin_n10 and
       phase_margin_n20 (model bench, tt, ss and ff, also with wire loads
       doubled). R x gm of the vctrl pair is within -2.6 to +4.4 % over the
       corners (OTA bench, design note "Loop resistor not tracking the bias
       resistor").
   * - R3-3
     - The OTA resistor was linear only for tens of picoseconds: its 1.6 uA
       tail faced a 16 to 23 uA pump, so a 100 ps step compressed by 10 to
       20 %.
     - serious
     - Degenerated pair on a 4 uA tail with 22 kOhm degeneration at the
       same R (design note "OTA resistor linear over tens of millivolts
       only").
     - Row ota_pulse_area: the area under vctrl after a 2.3 fC pump pulse
       is within 0.12, -0.77 and 0.47 % of Q x R at tt, ss and ff (model
       bench).
   * - R3-4
     - Every ff loop run aborted with "timestep too small" at a reference
       edge, whose crossing fell within 3.5 ps of the bridge and DAC events.
     - serious
     - The bridge is fed from a node whose crossing lies clear of the PWL
       corners, breakpoints sit at the reference edges, method=gear where
       trap rang, and the start shunt was checked against a run without it
       (design note "ff edges and the start shunt").
     - Loop bench at ff, ratios 10 and 20: lock held 26 cycles at both ratios with no abort.
   * - R3-5
     - The settling run's oscillator was not the transistors' fit: its
       frequency was measured at another vctrl, K_dac came from codes a few
       LSB apart, and fb came from an ideal source, not the divider's output
       stage.
     - serious
     - The oscillator search fits frequency, Kv and K_dac (a chord over
       about 1024 codes) in the band in use, the preset is checked and
       corrected on the whole core (design note "Oscillator fit against the
       whole core"), and fb comes through the divider's output stage.
     - Ten cycles with the pump and accumulator held, in which fb drifts
       under 2 ps (fit_drift_ps, loop bench): -1.1 to +1.6 ps over the six runs (row fit_drift). The fit alone still
       lands 0.9 to 1.4 thousand ppm from the whole core, which the preset
       checks correct.
   * - R3-6
     - The ten-cycle run gated nothing, accepted 9 of 10 counts and passed
       an overshoot.
     - serious
     - Rows of the project's own: exactly ten counts of N, the DAC and vctrl
       moving the right way and the skew's magnitude falling, started from
       the settling run's end state. The spur row is taken from the
       ten-cycle edges and the settling run's spur is printed beside it.
     - Rows ten_cycle_count and ten_cycle_correction at ratio 20 and every
       corner (loop bench, sign-off run), and the same rows at ratio 10 and
       every corner (make ten-cycles, doc/results/ten_cycles.log). A
       ten-cycle run costs about 1000 s of CPU on the whole core, which
       the CPU budget of R3-9 does not allow six times. The DAC carry
       glitch that made the ss, ratio 10 run overshoot (design note
       "Ten-cycle run across a DAC middle carry") stays open (pending).
   * - R3-7
     - The DAC was not monotonic under mismatch: 11 nA weak-inversion
       sources gave a sigma(DNL) of about 11 LSB at each 256-code carry.
     - serious
     - Nested thermometer (16 coarse sources, 8 dividers, 32-tap string),
       monotonic by construction.
     - Rows dac_dnl, dac_monotonic and dac_full_scale (dac bench, every
       corner). 32 mismatch seeds at tt: worst DNL 0.378 LSB, no seed
       non-monotonic (make dac-mismatch, doc/results/dac_mismatch.log).
       The coarse-carry glitch stays open (pending).
   * - R3-8
     - Records: a zero spur passed the spur row, the loop and standby
       measurement code had no tests, figures in the documents did not match
       their runs, the block benches had no make target and the wrdata cases
       were not committed.
     - minor
     - measure.spur_dbc fails on a zero spur. The loop and standby code has
       its short tests. The documents name the run of each figure. make
       blocks records the block benches at the corners and crossings, and
       the wrdata cases are committed with their decks. The proportional
       path's capacitance and area and the mismatch sigma are in the
       datasheet, and the passives-against-transistors crossing is pending.
     - tests/test_measure.py, tests/test_loop.py, tests/test_standby.py,
       make cases, make blocks (doc/results/blocks.md, every bench at tt,
       ss, ff and both crossings, every run finished and every row met).
   * - R3-9
     - A clean-clone CI run took 264 CPU-minutes, more than a 2-core
       machine can give in 120 minutes.
     - serious
     - The open-loop search runs ring, ring bias, DAC and bias alone with
       every candidate code in one stepped run, the vco bench settles each
       point for its own time, the model bench fits in about 3 minutes a
       corner, and .ci/run prints its CPU at its end.
     - .ci/run in a clean clone of commit 4823e87, the machine otherwise
       idle: 199.4 CPU-minutes and 56 minutes on 8 cores, within the 200
       CPU-minute budget with no margin, after the wake runs from two
       standby states (about 260 CPU-s a corner), a bias wait of 36,000
       cycles in the logic bench and a retried settling run at ff, ratio 20.
       Before them, .ci/run of commit 9e2a146 took 191.0 CPU-minutes and 46
       minutes, with the offset, offset_dac, jitter and wake parts and the
       logic's flow and its fault (856 CPU-s a flow run) included.
       The output buffer bench takes a 2 ps step and the OTA faults are
       judged on the doubled-wire model run, which leaves out the wake runs.
       An earlier run of 7985e94, without the flow, took 198.6. The loop bench runs use KLU on the whole
       core, a settling run with 20 ps steps between edge windows, later
       preset checks stopped at the first check's fb edge, and the ten-cycle
       run at ratio 20 only (design notes "Loop bench CPU: whole-core step
       and solver" and "Loop bench CPU after the edge windows and short
       later checks"). An earlier clean-clone run beside other simulations
       took 232.3 CPU-minutes, so the margin depends on the machine's
       load.

4 Review of the signed-off loop
===============================

The loop locked at every corner was read again as a design review: the cells,
the loop, wake and noise benches, the logic, the measurement code and its
tests, and a clean-clone sign-off run, with short runs on copies of the cells
behind the analog findings. The findings are listed in the following table.
R4-4 to R4-7 concern the logic and its flow. The others concern the ring
bias, the integral DAC, standby and the benches. Every fix is built. The wake
error after a long standby (R4-2) stays open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - vctrl floats in standby: 23 nA into 167 fF at ss, 0.665 V, 125 C
       (+140 mV/us), about 1,800 ppm after 1 us at tt, ratio 20. The wake
       bench holds vctrl with a passive stand-in for the OTA.
     - serious
     - The OTA resistor runs in standby (its enable is tied high in
       pll_core) and holds vctrl at vref through R, 2.28 mV over vref at tt
       as in lock. A park switch was not used, because vref is a 200 kOhm
       divider that the leak would move by 4.6 mV at ss (design note "vctrl
       drifts in standby").
     - The model bench's wake runs carry the OTA resistor and the pump as
       wired in pll_core, with no stand-in (design note "Wake runs on the OTA
       resistor and pump"). The standby bench reads 28.0 uW at tt with the
       OTA running.
   * - R4-2
     - A held node lasts about 5 ns at ss. After a long standby the DAC
       source gate leaks from 0.280 to 0.095 V and the ring wakes 20 % slow;
       the cascode gate drops 87 mV from 119 fC of gate charge.
     - serious
     - Standby holds codes only. The DAC stops at its common source rail
       with a replica switch under its reference, its 4 uA reference runs in
       standby, and neither the DAC nor the ring bias has a hold gate left.
       Charge compensation on the DAC source gate and the base filter
       returns the gate charge that moves at the standby edges (design notes
       "DAC stopped at its source rail" and "Restart after standby set by
       the DAC").
     - Wake runs of the model bench from a 0.6 ns standby and from the
       standby operating point, the worse judged. After a short standby the
       ring is within 20 ppm of the same ring never stopped at tt (design
       note "Wake error against the oscillator fit"). After a long standby
       the DAC's reference and cascode gate come back up to 53 mV off at ff,
       and the ring is 1 to 2 % fast (design notes "DAC current after a long
       standby" and "Ring fast after a long standby at ff"). wake_error_5ns
       at every corner and relock at ff stay pending.
   * - R4-3
     - Ring bias and DAC current noise gives 5.23 ps of the 5.63 ps jitter
       estimate, with every source within 30 mV of vdssat.
     - serious
     - Every ring bias branch and the DAC, with its reference, scaled by 4
       at the same current ratios, and the hold gates removed (design note
       "Ring bias scaled by four for noise"). The bias, ring bias and DAC
       draw 463 uA at tt.
     - Model bench at ss: jitter estimate 3.46 ps, the ring bias and DAC part
       2.78 ps, pbias noise 4.82 nV/sqrt(Hz) at 10 MHz (row jitter, and the
       stretch row of 4 ps).
   * - R4-4
     - The sampler's decision early reached 65 flip-flops, the accumulator's
       18 among them, on the reference edge that makes the next decision.
       A clock insertion plus hold longer than the sampler's clock-to-output
       (20.7 ps at ff) could split the accumulator between two candidates,
       for example 0x20004 and 0x1FFFC into 0x3FFFC (DAC 4095).
     - serious
     - early is captured in one flip-flop on the falling reference edge, and
       the accumulator and the lock detector use that flop. The latency is
       unchanged (design note "Sampler decision without a capture
       flop").
     - Logic bench case late_decision_case, which moves early 3 ns after
       each edge until the next decision: both runs lock, where the logic
       before the fix failed to lock in 8,000 cycles. The flow times early
       against the reference with the sampler's delay (flow bench, rows
       setup_slack_slow to hold_slack_fast).
   * - R4-5
     - A ratio write in the last cycle of the wake sequence woke the loop
       with the old codes.
     - medium
     - wake is taken only with valid codes and no write on the same edge, and
       a write there recalibrates (design note "Ratio write at the wake
       edge").
     - Logic bench case wake_write_case, writes 3 to 9 cycles after the wake
       request at ratios 10 and 20: all seven lock at the new ratio with no
       rail and no loss of lock.
   * - R4-6
     - After a cold start, a loss of lock or a ratio write, the pump was
       enabled on the edge that released the divider, so up was on for most
       of a reference period.
     - medium
     - The divider is released one reference cycle before the pump on every
       closure, as on wake (design note "Pump enabled on the edge that
       releases the divider"). The first run on the transistor core showed
       that at ratio 20 the first fb edge still met a PFD in its up state,
       set by the release edge, so the PFD now has a clear that div_rst holds
       across the release (design note "PFD cleared across the divider
       release").
     - Module test sequencer_controls (cold start, loss, ratio write in lock
       and in FAIL, wake, recalibration) and a logic bench rule on every
       closure of every case (52 closures, each released a cycle ahead).
       benches/closure.py on the whole transistor core at tt: at ratio 20
       the first fb edge now sets dn for 172 ps with the pump off, and the
       pumped up pulses fall from 3810 and 3536 ps to 18 and 25 ps; at ratio
       10 they stay under 71 ps (design notes "Closure order on the
       transistor core" and "PFD cleared across the divider release").
   * - R4-7
     - div_rst and cp_en were decoded from the state bits, so the WAKE to
       TRACK change could pass a code that decodes div_rst high.
     - medium
     - Both are flip-flops decoded from the next state, as out_en and stby
       are (design note "Divider reset and pump enable decoded from the
       state bits").
     - Module test sequencer_controls puts every other state code on the
       state register for a cycle and requires div_rst and cp_en not to move.
       Yosys maps both pins to flip-flop outputs.
   * - R4-8
     - The sequencer waits 64 cycles (256 ns) for bias filters with time
       constants of about 2 us, so the band search counts an unsettled ring.
     - medium
     - A longer wait: BIAS_SETTLE is 36,000 cycles (144 us) on a 16-bit
       timer, and a ratio write no longer cuts it short (design notes
       "Power-up wait set by the bias filters" and "Bias wait cut short by
       the ratio write"). No fast charge was added, because a bypass that
       conducts in every standby leaves its kTC noise on the filter at each
       wake.
     - Power-up bench (benches/powerup.py, doc/results/powerup.md) on
       transistors: the ring current is within 100 ppm 80, 100 and 61 us
       after the supply ramp at tt, ss and ff. Module test
       sequencer_controls pins the wait.
   * - R4-9
     - The stopped ring draws 46 uA at tt, 32 of the 40.5 uW of standby
       draw, mostly load-inverter crowbar current.
     - medium
     - The load inverters' PMOS sources sit on a rail that a 64-fin header
       cuts in standby. The running ring is 0.29 % slower at band 6 (design
       note "Stopped ring draws crowbar current in its loads").
     - Standby bench at tt: 28.0 uW against 40.5 before (row
       standby_power). vco bench at tt: range and band overlap met.
   * - R4-10
     - The V2I input pair has no level shift: at ss, 0.665 V, -40 C its tail
       runs at 52 mV against 101 mV of vdssat.
     - medium
     - Level shift or lower-threshold inputs, and Kv at plus and minus 60 mV
       at the crossings.
     - Matched PMOS followers lift both V2I inputs, as in the OTA resistor.
       At ss, 0.665 V, -40 C the tails have 225 mV of drain against 105 mV
       of vdssat (design note "V2I tails out of saturation at ss and -40
       C"). Kv at plus and minus 60 mV at the four crossings is given there,
       from the vco_kv bench of make blocks.
   * - R4-11
     - The loop bench drives cp_en and stby from ideal steps, and awake and
       ref carry no wire load.
     - medium
     - Kit inverters on the controls and wire loads on both nets.
     - The loop bench drives cp_en, stby, out_en and the static codes through
       kit inverters (design note "Loop bench CPU with runs stopped once
       judged and the ten-cycle run resumed"), and pll_core carries wire
       loads on awake and ref. Every loop row of the sign-off run.
   * - R4-12
     - The model's settled flag reads 1 for NaN skews and for a plus and
       minus 25 ps alternation.
     - medium
     - The loop bench's drift and swing rule, with tests.
     - tests/test_model.py: a NaN record, the alternation, records that never
       settle, the worst in both orders (design note "Model settled flag set
       for records that never settled").
   * - R4-13
     - The output pulse figure cannot see a runt that stays under vdd/2.
     - medium
     - Largest excursion between crossings, with tests.
     - A pulse that passes 0.2 or 0.8 vdd without crossing vdd/2 counts as
       zero width; tests in tests/test_post.py and tests/test_measure.py
       (design note "Runt pulse read as a full pulse").
   * - R4-14
     - ring_stopped reads 1 for a ring that never ran.
     - medium
     - Swing and edges required while active, with tests.
     - At least 0.8 vdd of swing and three rising edges while active, and no
       vdd/2 crossing while held; tests in tests/test_standby.py for constant
       outputs and a 200 MHz crawl (design note "Stopped ring that never
       ran").
   * - R4-15
     - The ratio 10 ten-cycle figures come from an old commit, and ss at
       ratio 10 is a known near miss.
     - medium
     - make ten-cycles run again on the final commit and recorded.
     - make ten-cycles on the cells of 4823e87 (doc/results/ten_cycles.log):
       both rows met at tt, ss and ff at ratio 10. At ratio 20 the sign-off
       run's ten-cycle run at tt locked on a middle carry and missed the
       correction row (pending ten_cycle_correction).
   * - R4-16
     - A (2 pi)^2 slip in the noise referral passes every noise test.
     - medium
     - Known-answer tests of the noise scale.
     - tests/test_noise.py: white current on a sinusoidal ISF against Hajimiri
       and Lee ("A general theory of phase noise in electrical oscillators"),
       flat vctrl noise fed both ways, a white-FM walk, and a resistor across
       the outputs. Each named one-line slip now fails a test (design note
       "Noise tests blind to the absolute scale").
   * - R4-17
     - The datasheet gave static phase error, relock and standby draw without
       the offset bench's drive, clk_out gating after wake or the standby
       window.
     - medium
     - Conditions stated in datasheet and README.
     - Documents only.
