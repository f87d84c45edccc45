# 192 Swap runs stopped at the first fb edge

**Symptom.** With a transistor block in the behavioural loop, the open-loop probes of the ring group and the divider group stopped with "Timestep too small" at 12.07 and 12.06 ns, and the PFD group run at 12.99 ns. The node named was a behavioural output in each case (xout.bout, xring.boutp, xdiv.aout). All three times lie at the first fb edge after wake or at the pump enable, both beside accumulator events. The all-behavioural deck had run through the same times.

**Cause.** Not established beyond the pattern. The transistor loop bench ended the same way when a reference breakpoint lay beside the d_cosim events, and its runs carry minbreak for it.

**Fix.** Every swap run, the all-behavioural one included, now carries `minbreak=1e-14`, so that the runs differ only in their blocks. The 20 ns scratch copy of the PFD deck with minbreak passed 12.99 ns and ended normally.

**Run.** `python3 benches/swaps.py --groups ring divider pfd` at commit d0bc275 (signoff sim of each group, tt, ratio 20), and the 20 ns scratch copy of the pfd deck with minbreak added.
