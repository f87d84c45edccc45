# 125 Offset bench over its CPU target

**Symptom.** The offset bench was to cost under 90 s of CPU a run for the sampler search and the DAC carries together, since it runs at tt, ss and ff and again with wire_cap doubled. The sampler search over 32 seeds alone takes 98 to 118 s a run at tt, ss and ff with either wire load, and the DAC carries take 125 s at tt. At ff one run of the search took 302 s, because seeds 10 and 27 found no operating point from the nominal nodesets and each failed attempt cost about 120 s.

| Part, tt | Calls or gmin steppings | CPU (s) |
|---|---|---|
| nominal start point and search | 7 calls | 4 |
| 32 seed start points and searches | 149 calls | 94 |
| DAC, 32 seeds of 17 codes | 5 gmin steppings a seed | 125 |

**Cause.** Each call of the sampler is a transient of about 75 ps over some 180 BSIM-CMG devices (sampler, PFD, pump, OTA, bias, the divider's output stage and the kit drivers). It takes about 80 time points at 3.3 Newton iterations each and 2.5 ms an iteration, so 0.5 to 0.6 s. Steps over 2 ps left op and on both low at tt, so the step limit sets most of the points. The seeds spread with a sigma of 0.7 ps, so most searches need three to six calls for a bracket of 0.25 ps. In the DAC deck Newton fails at the first code and at the steps to 1824, 1888, 2016 and 2048 for any iteration limit up to 400, and each gmin stepping costs about 1.5 s on the DAC, ring bias and bias.

**Fix.** Five changes are in the bench. The search runs in one ngspice process a seed, with `alter` on the fb source between transients, and starts each transient from nodesets of the seed's own start point, which takes the operating point from 183 Newton iterations (gmin stepping) to 4. The start point costs about 1 s a seed and removed the failures at ff. The search decks keep the `.ic` of the idle detector beside the nodesets, because at ff seed 20 still found no operating point at two of its seven calls without it, and this costs about 15 % of the search. The seed searches stop 1.2 times the nominal time to decide after the ref pin edge, about 60 to 77 ps instead of 110 ps. The first step is 0.48 ps, so a seed within 0.48 ps of the nominal flip is bracketed in three calls. The DAC sweep skips the plain Newton attempt at its first point, which cost four times the gmin stepping after it.

Three attempts were not kept. A secant on op - on read 8 ps after the ref edge predicted the flip well at nominal, but under mismatch the latch pair moved the call by up to 0.5 ps after that read, and a read at 14 to 16 ps saturated, so the searches needed more calls than plain halving. Ramping the code bits over eight sweep points caused 90 gmin steppings instead of 5 and took 312 s for one seed. Nodesets from the nominal DAC did not spare the gmin stepping, because the devices' internal nodes cannot take one.

What remains is the cost of a call and of a DAC gmin stepping. The DAC part can run at tt alone, where make dac-mismatch records it, so the proposed configuration runs the search in six runs (666 s) and the DAC in one (125 s), about 13 CPU-minutes in all.

**Run.** `signoff sim signoff/dev-offset.toml offset` at tt, ss and ff, each with wire_cap = 0.3 fF too (build/rows_tt, build/rows_ss, build/rows_ff), `signoff sim signoff/dev-offset.toml offset_dac --corner tt` (build/final_dac), the earlier ff run with the nominal nodesets (build/final_ff), and scratch copies of their decks with `rusage`, a 5 ps step limit, the ramped and nodeset DAC sweeps of seed 1, and seeds 10, 11 and 27 at ff with the nominal nodesets, with added `.ic` and with their own start points.
