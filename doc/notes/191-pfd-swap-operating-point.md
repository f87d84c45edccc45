# 191 PFD swap without an operating point

**Symptom.** The loop with the transistor PFD and every other block behavioural ended at once with "Timestep too small; initial timepoint" and "The operating point could not be simulated successfully".

**Cause.** The precharged nodes of the PFD have several DC solutions, and the behavioural neighbours give the solver no start near any of them. The transistor loop bench meets the same problem with its shunted start-point search.

**Fix.** The swap runs give the PFD's idle state (PFD_IDLE of the transistor loop bench) as nodesets. A nodeset only guides the operating point and leaves no element in the run. A 20 ns copy of the deck with the nodesets found its operating point.

**Run.** `python3 benches/swaps.py --groups ring divider pfd` at commit d0bc275 (signoff sim of the group, tt, ratio 20), and the 20 ns scratch copy of its pfd deck.
