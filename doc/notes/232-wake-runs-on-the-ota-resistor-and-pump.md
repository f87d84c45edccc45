# 232 Wake runs on the OTA resistor and pump

**Symptom.** The wake runs of the model bench, labelled transistors, held vctrl at vref through a 43 kOhm resistor and 40 fF in place of the OTA resistor, had no pump on vctrl, and woke the ring only after 0.6 ns of standby. A wake after a long standby was not judged (design note "Ring 20 % slow after a long standby"). With the hold gates of the ring bias and the DAC gone, the leakage runs of held-bias drift had no held node left to measure.

**Cause.** The stand-in hid the drift of an undriven vctrl in standby (design note "vctrl drifts in standby"), and the runs were cut to one standby state for CPU (design note "Wake runs over their CPU share").

**Fix.** The wake core is wired as pll_core: bias, OTA resistor with its enable at vdd, pump with cp_en low, its up and down inputs at their idle levels and its trim at the ratio's trim code, all through kit inverters, DAC enable from stby through the kit inverter, ring bias and ring. Each ratio has two runs. The short run starts from a kick, runs for 1 ns, stays in standby for 0.6 ns and is woken. The long run starts from the standby operating point, the state that every node reaches after a long enough standby, and is woken 0.1 ns into the run. wake_error_5ns and the ring offset that the relock sweep adds are the worse of the two (largest magnitude, sign kept). The hold-drift runs were removed.

Each run starts from its own operating point, found with a 10 GOhm shunt on every node and taken into the run through .ic without the shunt. Without it the standby point of bias, pump and OTA alone did not converge at ff and -40 C in 420 s, because the disabled pump leaves nodes that only leakage holds. The two filter nodes (the DAC's source gate and the ring bias's base filter) start at the level of their resistor's driven end.

The error is taken against the oscillator fit's frequency at the same band and code, moved by Kv times the OTA's rest offset from the OTA fit (2.28 mV at tt, about 815 ppm at ratio 20). The fit holds vctrl at vref exactly, while in lock vctrl sits at that offset. The next table gives the runs on the cells of a018baf (errors 5 ns after wake, in ppm, with the largest later error in parentheses).

| Corner | Ratio 10, short | Ratio 10, long | Ratio 20, short | Ratio 20, long | wake_error_5ns | relock (us) |
|---|---|---|---|---|---|---|
| tt | +209 (+205) | -307 (-206) | +126 (+129) | -470 (-390) | -470 (missed) | 0.360 |
| ss | -103 (-91) | -1,544 (-1,240) | +181 (+184) | -504 (-451) | -1,544 (missed) | 0.428 |
| ff | +553 (+593) | +9,539 (+9,120) | +113 (+111) | +17,476 (+17,414) | +17,476 (missed) | over 1.03 (missed) |

The ring restarts within 0.33 ns of stby falling in every run. vctrl sits 1.91 mV over vref at the end of the short standby and 2.27 mV at the standby operating point at tt (2.37 and 2.81 mV at ss), against a rest offset of 2.28 mV at tt (2.56 mV at ss). At ff the long standby leaves the ring 1 to 2 % fast, and 68 of the 170 relock cases do not settle within the sweep (design note "Ring fast after a long standby at ff"). The errors against the fit also carry the fit's own error, which is +141 ppm at tt and ratio 20 and +202 ppm at ratio 10 (design note "Wake error against the oscillator fit"), and against a run without standby the short standby moved the ring by under 20 ppm at tt on the cells of 6c1c4de. The long standby misses on its own.

The next table gives the CPU of the wake part of the model bench against a run before this change (stand-in for the OTA, one short standby and the hold-drift runs) on the same machine.

| Part, CPU (s) | tt before | tt | ss | ff |
|---|---|---|---|---|
| wake runs and start points | 125.3 | 260.5 | 267.4 | 389.8 |
| relock sweep | 32.7 | 42.4 | 33.0 | 147.8 |
| whole model bench | 317.7 | 430.8 | 541.1 | 717.9 |

The wake part costs about twice what it did, so the model bench costs about 110 s more a corner at tt than before, against the aim of no more. A run of each state costs about as much as the one run before, since the 5 ns after wake and the 80 time steps a period, which match the oscillator fit's, set its length. The whole model bench at ss includes the jitter estimate (96 s). The ff run shared the machine with other runs, and its wake part took 390 s against 279 s for the same four runs on the cells of 6c1c4de.

**Run.** `signoff sim signoff/gorelock.toml model --corner C -j 1` for tt and ss at f6e32dc and for ff at f7e180a (cells of a018baf). The first runs on the cells of 6c1c4de at ecf8973 gave within 30 ppm of these after a short standby, and after a long one +313 and +95 ppm at tt, -1,120 and -120 ppm at ss and +10,511 and +18,194 ppm at ff (design note "Ring fast after a long standby at ff"). The run before is `signoff sim signoff/gorelock.toml model --corner tt -j 1` on the tree of about 313dd83, whose folder holds no commit, and design note "Wake runs over their CPU share" gives 249 s for its wake part at 68a15cc on another machine. The ff start point came from scratch `op` decks at 9fd71f9 with the ring stage of 9018e17.
