# 251 Stopped ring that never ran

**Symptom.** standby.ring_stopped (row standby_ring_stopped) read 1 for a ring with constant outputs, which never ran, and for a ring still crawling rail to rail at 200 MHz in standby. A 200 MHz swing of 0.7 V leaves 17 mV about the straight line of a 0.5 ns span, under the 50 mV limit.

**Cause.** The figure looked only at the swing about a line in the held window, so a ring that had not started and a slow full-swing ring both looked stopped.

**Fix.** Before standby, each of outp and outn must swing by at least 0.8 vdd and rise through vdd/2 at least three times in the active window (1 to 2 ns). Any vdd/2 crossing of either output in the held window counts as running. The bench also prints ring_swing_active_mv, ring_edges_active and ring_crossings_held.

The tt run on the schematic, with the cells of 5c208af, gave the following figures.

| Figure | tt |
|---|---|
| ring_swing_active_mv | 590.15 (0.84 vdd) |
| ring_edges_active | 5 |
| ring_crossings_held | 0 |
| ring_swing_stopped_mv | 0.31 |
| ring_stopped | 1 |
| power_uw | 34.73 |

The active swing clears 0.8 vdd by 30 mV only, because the ring's outputs stop short of the rails.

**Run.** Known-answer tests of the standby measurement on made-up waves, then `signoff sim signoff/gorelock.toml standby --corner tt -j 1 --out build/h5/standby_tt` at 7032c5a, cells of 5c208af (123 CPU-s).
