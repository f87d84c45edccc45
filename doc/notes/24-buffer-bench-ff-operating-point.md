# 24 Buffer bench operating point at ff

**Symptom.** benches/out_buffer_gate.sp stopped at ff (0.735 V, -40 C) with `Transient op failed, timestep too small` after gmin and source stepping had both failed. Every node of the bench read nan. The same deck ran at tt and ss.

**Cause.** Not found. The clock and gate drivers alone converge at ff, and the operating point still fails with the two flops or the clock inverter of out_buffer taken out one at a time. `.nodeset` on the enable and larger iteration limits did not help.

**Fix.** Each transient of the gate sweep now starts from zero with `uic`, and a transient from zero runs at ff. The drivers and the enable settle within the first clock cycle, ahead of the 1 ns gate edge. The results at tt and ss were taken again with `uic`, so all three corners come from the same deck.

**Run.** `signoff sim signoff/dev-bso.toml out_buffer_gate --corner ff`, and plain ngspice operating points of the same deck in a scratch folder.
