# 162 Fast corner dropped from the flow, not caught

**Symptom.** With the fast library corner dropped from the flow's corners (CORNERS = slow, no FAST_LIB_FILES), on a copy of the project, the bench gave route_violations 0, setup slack 0.4543 and 0.9026 ns and hold slack 0.0130 and 0.0114 ns at the slow and the fast corner. Every row passes, so the fault is not caught by spec:hold_slack_fast. The flow inserted 25 hold buffers after the tree, exactly as many as with both corners.

**Cause.** The only paths that need hold repair are the register bus inputs, whose minimum input delay of 50 ps lies below the clock insertion of the registers (about 150 ps at the slow corner and 70 ps at the fast one). The insertion, the hold time and the delay of the inserted buffers all shrink together from the slow to the fast corner, while the 50 ps of the input delay stay, so a repair that meets the slow corner meets the fast one. The worst hold at the fast corner is then a register-to-register path that needs no repair (gray_meta to gray_sync in the feedback counter, 11.4 ps). In this logic no path holds at the slow corner and misses at the fast one.

**Fix.** The design and its constraints stay as they are. The planted fault is a slip in the same settings that drops hold repair at both corners: a negative HOLD_SLACK_MARGIN (-200 ps), which ORFS documents for exploration runs to end repair early, carried into the sign-off settings. Repair then finds no violation beyond its margin and inserts no hold buffer. tests/cases/flow_hold_repair_dropped.patch holds that slip. Its figures are given in note 160.

**Run.** `python3 benches/flow.py` with SIGNOFF_DIR under build/flow-dev, on a copy of the project at 6e76941 with the corner patch applied (856 CPU-s, one thread, routing up to M7).
