# 161 Flow CPU in detailed routing

**Symptom.** The first run of the control logic through the stock flow took 1260 CPU-s (user plus sys, 21 minutes) against the 6 to 15 CPU-minutes that CI can give the flow bench. Detailed routing took 847 s of it and global routing 145 s.

**Cause.** The detailed router routes every net in its first two iterations, and on ASAP7 each took 300 to 420 CPU-s for the 2,700 cells and 415 tie cells of this logic. Iterations 2 and 3 repair only the regions with markers and cost 20 to 70 s. Pin access ran twice, once before global routing and once in the detailed router, and took 110 s and 99 s on rows of abutted cells. Every stage reads the Liberty of both corners, about 7 s a stage.

**Fix.** One free site on each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT of 1) cut pin access to about a quarter. A compact floorplan (30 um die, PLACE_DENSITY 0.60) gives the router fewer regions than the 40 um die, routing stops at M5, which global routing had left almost unused above (8 of 14,547 units of demand on M6 and M7), timing-driven and routability-driven global placement are off (the 4 ns reference leaves over 0.4 ns of setup slack), and the flow runs on one thread, which took 8 to 20 % less CPU than two threads in pin access and in the first iteration. The following table gives the runs. Iteration CPU is of the first and second routing iterations.

| Run | Die (um) | PLACE_DENSITY | Padding | Top layer | Threads | Pin access (s) | Iterations 0 / 1 (s) | Markers after 0 | Flow CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| run1 | 40 | 0.45 | 0 | M7 | 2 | 110 + 99 | 320 / 317 | 656 | 1260 |
| run2 | 40 | 0.30 | 1 | M7 | 2 | 27 + 26 | 394 / 416 | 485 | 1216 |
| exp3 | 30 | 0.60 | 1 | M7 | 2 | 37 + 38 | 303 / stopped | 571 | stopped |
| sim, 6e76941 | 30 | 0.60 | 1 | M7 | 1 | 32 + 30 | 278 / 238 | 571 | 926 |
| exp5 | 30 | 0.60 | 2 | M7 | 1 | 39 + not read | 302 / stopped | 641 | stopped |
| exp6 | 30 | 0.60 | 1 | M5 | 1 | 25 + not read | 225 / stopped | 602 | stopped |
| final, 79b9fab, loaded machine | 30 | 0.60 | 1 | M5 | 1 | 29 + 37 | 316 / 308 | 602 | 1025 |
| final, 609fe9f | 30 | 0.60 | 1 | M5 | 1 | 23 + 24 | 224 / 233 | 602 | 846 |

A bottom routing layer of M3 (MIN_ROUTING_LAYER) was tried to keep signal wires off M2, where most markers lay (eolKeepOut and spacing). The detailed router then stopped with DRT-0255 on many nets, because it could not reach the M1 pins from M3, so M2 stays the bottom layer.

Two cells of padding (exp5) gave more markers after the first iteration, not fewer. The final settings took 846 CPU-s, under the 15 CPU-minutes at most by less than a minute. A run that shared the machine with four other ORFS runs took 1025 s, so a heavily loaded CI machine can put the bench over the limit.

**Run.** `make -f $FLOW_HOME/Makefile -C $FLOW_HOME DESIGN_CONFIG=<config> WORK_HOME=build/flow-dev/<run> NUM_CORES=<threads> finish` under /usr/bin/time, on the RTL of 0442143, with the settings of the table in flow/config.mk or in a configuration that includes it and overrides them (stopped runs were ended after their first iteration), `signoff sim signoff/gorelock.toml flow` at 6e76941 and 79b9fab, and `python3 benches/flow.py` at 609fe9f.

**Later settings.** Runs of the whole flow beside the sign-off settings, each with its own work folder and on one thread, gave the following (total CPU-s, detailed routing CPU-s, all with zero violations at the end and slack met at both corners when timed by flow/timing.tcl): skipped report metrics 939 and 698; a 28 um die at PLACE_DENSITY 0.72 with the skipped metrics and the other skips below 685 and 499; one TIEHI for all the set pins (SKIP_REPAIR_TIE_FANOUT) slower, with 677 markers after the first iteration; ABC_AREA no fewer cells. Unzipped Liberty copies saved about 40 s before routing, and skipped fill cells and antenna repair about 12 s, and none of these three is kept, because the first needs a copy step of its own and the others leave a layout that a sign-off would not take. The settings kept are the 28 um die at 0.72 and SKIP_REPORT_METRICS, which the bench does not read. The bench then took 962 CPU-s with the sign-off run of the whole project beside it (flow figures 0 violations, setup 0.4226 and 0.8888 ns, hold 0.0143 and 0.0115 ns at the slow and fast corner). The first two routing iterations route every net whatever the settings, and stay the floor of about 8 CPU-minutes.
