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
     - Loop bench prints preset_error_ppm and dac_travel_lsb. Runs with the
       preset 10 LSB high and low are kept in the design notes.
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
