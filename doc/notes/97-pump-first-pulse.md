# 97 Pump's first pulse after its enable

**Symptom.** At tt, ratio 20, on the ring of note 90, the settling run closed with the feedback 117.1 ps late, and the skew grew to 121.1 ps in the first cycle, while the model gave 91.6 ps. From the second cycle on, both decayed by about 0.78 a cycle, so model_error_pct was 25.2 % against the 20 % of the model_agreement row, and all of it came from the first cycle. The ring of note 60 gave the same pattern (22.1 %).

**Cause.** The closing reference edge was the pump's first pulse after cp_en rose, about 3 ns earlier. vctrl fell from 0.351 V to 0.347 V at that edge and to 0.345 V after the fb edge, instead of rising by the usual 40 mV, so the first pulse delivered no net charge and pulled vctrl down. The next pulse raised vctrl to 0.392 V as expected. The pump's internal nodes were not saved in these runs, so the node that absorbs the first pulse was not identified. In lock the pump pulses every cycle, so the effect belongs to the first cycle after the enable (wake and relock).

**Fix.** The settling run now gives the pump one reference edge beside an fb edge (the priming edge) a cycle before the loop closes, with the pump enabled and the accumulator not yet running. The priming pulse took vctrl from 0.3511 V to 0.3383 V, and the closing edge then gave the normal pulse (0.3509 V to 0.3918 V). The skews ran 124.0, 100.6 and 79.1 ps, a decay of 0.81 a cycle from the first closed cycle on. The ten-cycle run gives the divider's first fb edge a reference edge of its own in the same way and closes on the second. The pump itself needs a fix for wake, which the relock model must include until then.

**Run.** `signoff sim signoff/dev-loopbench.toml loop --corner tt --at ratio=20` on the rings of notes 60 and 90 (build/loop_tt_20b and build/loop_tt_20n), and the settling deck of the second run with a priming edge, cut to nine closed cycles.
