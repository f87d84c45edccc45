# 120 Settling run windows at ff

**Symptom.** With the 20 ps largest step and 6 ps breakpoints inside the edge windows (variant A of design note "Settling run with a longer step between edge windows"), the settling decks of the last sign-off run ended in "timestep too small" at ff, at 49.027 ns for ratio 20 and 52.912 ns for ratio 10. The log named no trouble node ("cause unrecorded"). The same windows ran to the end at tt and ss, both ratios.

**Cause.** Both stops lie at a reference rising edge, where the PFD and the sampler switch. At ratio 20 it was the priming edge, with ref and fb rising within about 15 ps of each other, and at ratio 10 the closing edge, with the sampler's tail node falling. The steps just before them grew to 2.2 to 3.1 ps between breakpoints, while the run at 2.5 ps took the same edges in steps of 0.25 to 2.5 ps. The scratch runs below narrowed it down at ff.

| Change at ff | Ratio 10 | Ratio 20 |
|---|---|---|
| 6 ps breakpoints | stopped at 52.912 ns | stopped at 49.027 ns |
| 5 ps breakpoints | stopped at 52.912 ns | ran, 416 s |
| 4 ps breakpoints | ran, 434 s | ran, 497 s |
| 6 ps, itl4 = 30 | stopped at 52.912 ns (5 ps breakpoints) | stopped at 49.027 ns |
| 6 ps, 2 ps spans from -20 to +60 ps of each reference and grid fb rising edge | stopped at 64.973 ns | not run to the end |

The last stop came at an fb rising edge 28 ps before its grid point, in the gap between the two spans, because the loop pulls fb from the grid toward the reference edge 100 ps before it. A raised Newton limit did not move any stop, which agrees with a step rejected by its truncation error at a fast edge rather than by a Newton failure. The 4 ps breakpoints ran through, but they would give back most of the saving, because they hold every window at about one time point a picosecond.

**Fix.** The windows keep their 6 ps breakpoints, and spans of 3 ps breakpoints (FINE_PACE) are added from 20 ps before to 130 ps after each reference rising edge and from 20 ps before to 60 ps after each fb rising edge of the held grid. Together they cover fb over the whole phase step, from its grid point to the reference edge. Coarse breakpoints within 3 ps of a span are dropped, so that no two breakpoints crowd each other. The six settling decks of the last sign-off run ran to the end with them, with no step inside a span longer than 3.01 ps, and the guard of the settling run found every recorded edge inside the windows. The spans hold about 13000 of the 58000 to 64000 time points of a run.

**Run.** Scratch copies of the settling decks of the last sign-off run at ff, ratios 10 and 20, with the changes in the table, and the six decks at tt, ss and ff, ratios 10 and 20, with the windows and spans of benches/loop.py.
