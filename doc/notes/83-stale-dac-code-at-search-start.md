# 83 Stale DAC code at the start of a search

**Symptom.** The bench's check of the gain count found three codes on the DAC pins during GAIN where two were expected, for example 0, 1840 and 2864 at tt, N = 20. A reading of the sequencer showed the same timing at the start of the DAC search, whose first cycle drove the previous source's code instead of mid-scale.

**Cause.** The sequencer switched the DAC code source on the transition edge, but it sent the search's start as a registered pulse. The search module loaded its first code one edge later, so for one reference cycle the pins showed the module's old code (0 after reset, or the last calibration's code).

**Fix.** The start pulses are decoded from the transition conditions, so the module loads its first code on the same edge as the sequencer's state. A start now takes priority over abort in each search module, since abort is still asserted in that cycle.

**Run.** Logic bench, cold_lock_case at tt, ss and ff, ratios 10, 15 and 20, datasheet stand-in parameters, and the module tests in tests/logic/test_modules.py.
