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
     - Logic bench sweep of N = 10 to 20 and the target across one band step.
       Not built yet (band search logic).
   * - DR-2
     - Loop closed with the DAC at mid-scale starts up to 12 % off frequency;
       the OTA saturates, the sampler is no frequency detector and the
       accumulator runs to a rail.
     - serious
     - Counted binary search of the DAC's upper bits before the loop closes,
       to one count of a 256-cycle window.
     - Model and logic bench sweep of the closure error from -12 % to +12 %.
       Not built yet. The transistor loop bench starts from an open-loop
       search of its own (preset error printed as preset_error_ppm).
   * - DR-3
     - A single gear shift from 16 LSB to 1/16 LSB leaves a residue that the
       last gear takes 256 decisions to clear, so the equal-decision rule
       trips after most shifts.
     - serious
     - Gear ladder 16, 4, 1, 1/4, 1/16 LSB, shifting after 16 cycles and a
       sign change, the equal-decision rule armed only in the last gear.
     - Accumulator unit test (gear ladder never skips a gear, no shift before
       16 cycles). The cold-lock run over every limit-cycle phase is not built
       yet.
   * - DR-4
     - Wake from standby starts up to one oscillator period off with held
       codes that drift with temperature, so the lock gear cannot absorb it
       in time.
     - serious
     - Wake into the 1 LSB gear, hold off the equal-decision rule, stop the
       ring inside its stages so that the ring bias stays charged.
     - Standby bench (ring stopped inside its stages, bias kept). The relock
       model sweep and the transistor wake bench are not built yet.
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
       over 30 minutes a corner"). Settling runs with the preset 10 LSB high
       and low were run outside CI at tt, ratio 20: both held lock, but they
       end 5.5 ps apart against 2 ps (design note "Settling runs with the
       preset 10 LSB off"), so this check is open and listed as pending.
   * - DR-6
     - The trim set trim x D to a constant while Icp = (8 + trim) x 1 uA, so
       only half of a gain spread was corrected.
     - serious
     - (8 + trim) x D = T, clamped to 0 to 15 with trim_limit flagged.
     - Logic bench and model with the gain scaled by 0.7, 1.0 and 2.0. Not
       built yet.
   * - DR-7
     - A constant-gm current moves the ring to 0.6 and 2.0 of typical at the
       corner crossings and drift reaches a DAC rail after a few kelvin.
     - serious
     - Band base, DAC and pump from one temperature-compensated reference,
       OTA and vctrl-to-current device on constant-gm, bands 1.9 to 7.0 GHz.
     - Bias bench (reference drift over temperature), vco bench at every
       corner. The crossing runs and the temperature-ramp model case are not
       built yet.
   * - DR-8
     - The ring current mirrored from a few microamps carries the bias's
       fractional noise unchanged, about 7 to 9 ps rms at the slow corner.
     - serious
     - Ring bias from a filtered node or a large, low gm/Id reference, DAC
       bias filtered, a jitter line of its own.
     - Ring bias structure in ring_bias. The ring .noise estimate by source
       and the jitter row are not built yet.
   * - DR-9
     - clk_out was never gated, so band search, standby and restart reach the
       tile clock root as wrong frequencies and runt pulses.
     - serious
     - Glitch-free output gate retimed on the ring's low phase.
     - out_buffer gate bench (gate toggled across one ring period, shortest
       pulse at least 40 % of a period). The logic bench check of the gate
       through band search, trim and standby is not built yet.
   * - DR-10
     - The integral zero at fc/6.4 leaves 66 deg, and below 0.6 ps of sampler
       jitter the slow corner falls under 55 deg.
     - minor
     - The model linearises the sampler at its own estimated jitter and
       reports the margin at half of it.
     - Model phase margin rows. Not built yet.
   * - DR-11
     - Binary DAC LSBs are not monotonic by construction, the first wake
       error can be a whole oscillator period, and the static phase error
       budget counted PFD offset.
     - minor
     - Claims corrected in the plan.
     - DAC bench printing the worst DNL. Not built yet.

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
     - Not built yet (loss-of-lock logic and its bench), listed as pending.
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
       (recorded here). The case that calibrates at one supply extreme and
       tracks to the other needs the model and logic, and is listed as
       pending.
   * - R2-3
     - Standby draw and relock assume opposite states of the ring bias.
     - serious
     - ring_bias and integral_dac take standby: ring_bias cuts its branches
       and holds pbias and nbias on 100 fF capacitors through pass gates,
       and the DAC gates its current while its filtered bias keeps its
       charge. The standby bench draws 16.3 uW at tt with the ring stopped,
       pbias held within 10 mV and nbias within 7 mV of their running
       levels after 34 ns.
     - Standby bench (tt). The wake bench whose settling feeds the relock
       model is not built yet, and a hold over a long standby (leakage of
       the hold capacitors) has not been simulated. Both are pending.
   * - R2-4
     - The segmented DAC is not monotonic under mismatch, and no bench
       checks its code transitions.
     - serious
     - A fine section dividing the next coarse element's current, so that
       the DAC is monotonic by construction.
     - Still open. integral_dac is the first cut with binary LSBs, and no
       mismatch run of the DAC exists. Listed as pending.
   * - R2-5
     - A ratio written during standby has no working outcome: calibration
       with the ring stopped fails, and a stored ratio wakes in the wrong
       band.
     - serious
     - A ratio write in standby, or standby during calibration, marks the
       held codes invalid, and wake with invalid codes runs the full
       calibration. The logic bench runs both sequences.
     - Not built yet (control logic), listed as pending.
