# 40 TSPC cells fail on long clock phases

## Symptom

With the first cut of div23 the divider gave ratio 16 for a ratio-20 setting at the typical corner and 5 GHz, and no modout pulse ever left the last cell. The fourth cell toggled on every edge of its clock instead of every rising edge.

## Cause

In the first cut the clock device of stage 1 sat on the supply side of the parallel pull-ups. When qb fell just after a rising edge, the pull-up whose gate is qb turned on and shared the charge of the node above it onto sa, which rose to about 0.2 V although the clock device was off. The lvt evaluation device then leaked sx down through the long high phase of the later cells (about 0.8 ns at 5 GHz input, and longer at lower input rates and on a swallow cycle), so qb rose within the same phase.

## Fix

The clock device now sits next to sa (and next to ea, and in every flop of div_ext), so nothing can share charge onto the stage 1 output while the clock is high. Each div23 flop also carries a weak keeper on its precharged node and a weak feedback inverter on its output, so the later cells hold their state for any clock phase. The run that showed the failure was the hand run of the divider bench at the typical corner, ratio 20, 5 GHz, before this change.
