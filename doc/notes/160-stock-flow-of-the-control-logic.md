# 160 Stock flow of the control logic

**Design.** gorelock_ctrl is taken from RTL to a routed layout by the stock ORFS flow under $FLOW_HOME on the asap7 platform (flow/config.mk), and the bench benches/flow.py runs it in its own folder and then times the routed design (6_final.odb with the flow's 6_final.spef) at the slow and then at the fast library corner, each loaded alone in its own OpenROAD session (flow/timing.tcl). The bench prints the five figures of the rows route_violations, setup_slack_slow, hold_slack_slow, setup_slack_fast and hold_slack_fast, and exits non-zero when a flow step fails, a report is missing or a figure cannot be read. The Liberty lists that it times against are the kit's own (WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES), never the flow's corner settings, so a slip in those settings cannot hide itself.

**Settings.** The following table gives the settings that differ from the platform's defaults.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys' own reader stops at the package import of band_search.sv |
| CORNER | WC | synthesis against the slow library |
| CORNERS | slow fast | repair sees both library corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | WC and BC NLDM lists | |
| HOLD_SLACK_MARGIN | 10 ps | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again after the tree is built, then repair and legalisation |
| DIE_AREA, CORE_AREA | 28 um square, 1.08 um margin | CPU (note 161) |
| PLACE_DENSITY | 0.72 | CPU (note 161) |
| MAX_ROUTING_LAYER | M5 | global routing left M6 and M7 unused, CPU (note 161) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | pin access (note 161) |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0, 0 | CPU (note 161) |
| NUM_CORES | 1 | CPU (note 161) |
| SKIP_REPORT_METRICS | 1 | CPU; the bench reads no metrics report |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | no drop analysis in the bench |

Synthesis gives 2,708 cells, 411 of them flip-flops (DFFASRHQNx1, because the kit has no flop with a reset alone), and the floorplan adds a TIEHI cell for the unused set pin of each of them.

**Constraints.** flow/gorelock_ctrl.sdc is in ps and fF. The reference `ref` has a period of 4000 ps, and `fb` is a clock of its own at 1350 ps, the fastest feedback (the ring at its fastest band during band search at ratio 10). The setup uncertainty is 50 ps before the tree is built and 20 ps after it, and the hold uncertainty 10 ps. Every timing run applies a 5 % derate (set_timing_derate -early 0.95 -late 1.05). The following table gives the port constraints, all against ref.

| Ports | Max (ps) | Min (ps) |
|---|---|---|
| address, write_data, write (inputs) | 1200 | 50 |
| read_data (outputs) | 1200 | 0 |
| band, dac, trim, ratio, cp_en, stby, div_rst, out_en (outputs) | 100 | 0 |
| early (input) | 100 | 20 |
| rst_n (input) | 0 | not timed |

The inputs are driven by BUFx2_ASAP7_75t_R and the outputs load 2 fF. `early` is the sampler's decision, which follows the rising ref edge by its clock-to-output delay (20.7 ps at ff, note 170), so the bounds are that delay and about 100 ps. The logic takes it into the falling-edge flop `decision` (0442143), and the flow times that half-cycle path. The exceptions are these:

- fb to ref: set_max_delay of one fb period with -ignore_clock_latency and no hold check. The count crosses in Gray code, so its bits must reach the first synchroniser stage within one feedback period of each other.
- ref to fb: the same bound on reset_n into the feedback counter. The divider reset holds fb still whenever reset_n changes.
- rst_n: no hold (removal) check. The reset is released into a two-stage synchroniser, which takes the removal hazard, and recovery stays timed.

**Figures.** The following table gives the figures of the bench, timed on the routed layout with the parasitics that OpenRCX extracted in the flow (6_final.spef), one corner at a time.

| Figure | Slow | Fast | Worst path |
|---|---|---|---|
| route violations | 0 | | one routing for both corners |
| worst setup slack (ns) | 0.4551 | 0.9029 | fb_binary[0] to fb_binary[13], the feedback count at 1350 ps |
| worst hold slack (ns) | 0.0179 | 0.0133 | slow: write to registers.write_error, fast: gray_meta[8] to gray_sync[8] |

The half-cycle path from `decision` to the accumulator has 1.286 ns of setup slack at the slow corner. The flow inserted 25 hold buffers after the tree, on the register bus inputs, whose 50 ps of minimum input delay lie below the clock insertion.

**CPU.** A repeat of the bench at 609fe9f, with the same figures, took 845.6 CPU-s (user plus sys of every child, 845 s wall, 14.1 CPU-minutes) on one thread, 9 minutes of it in detailed routing, whose first two iterations took 224 and 233 s. The sign-off run above took 1024.8 CPU-s (1106 s wall) while four other single-thread ORFS runs and several ngspice runs shared the eight cores (load 7 to 9), and its first two iterations took 316 and 308 s. The bench is therefore under the 15 CPU-minutes at most by less than a minute, over the 6 aimed at, and over the limit on a heavily loaded machine.

**Fault.** tests/cases/flow_hold_repair_dropped.patch sets HOLD_SLACK_MARGIN to -200 ps, an exploration setting left in the sign-off settings, and repair then finds no hold violation to mend. On a copy of the project the bench gave 0 route violations, setup slack 0.4554 and 0.9031 ns, and hold slack -0.0601 ns at the slow and -0.0161 ns at the fast corner (write_data[4] to registers.ratio[4]), so the fault fails spec:hold_slack_fast, and hold_slack_slow as well. Dropping only the fast corner from the flow's corners is not caught in this logic (note 162).

**Run.** `signoff sim signoff/gorelock.toml flow --out build/flow-dev/sim` at 79b9fab and `python3 benches/flow.py` at 609fe9f, both on the RTL of 0442143, and `python3 benches/flow.py` with SIGNOFF_DIR under build/flow-dev on a worktree of 79b9fab with the fault patch applied.
