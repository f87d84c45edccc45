# 82 Logic bench references under a ring offset

**Symptom.** The first full run of the sweeps (`python3 benches/logic.py --sweeps full --cases "dr1|dr2|dr3"`) gave 31 failed checks. They were in the DR-2 sweep at every corner and in one DR-3 run at ff. Most were "trim by the law" with a trim one or two codes from the model's `trim_code`, or with trim_limit set on one side only. Two were "band by the margin rule" at N = 10 with the ring 10 % fast (band 1 chosen, band 2 expected).

**Cause.** All three causes were in the bench, and every run locked.
1. `trim_code` takes the fitted band and lock code of the parameter set and knows nothing of the ring offset that the DR-2 sweep applies, so it is not the reference for a run that calibrates in another band or at another code.
2. At N = 10 and +10 %, the bottom of band 3 lies 0.1 count under the target, so a window reads it as above and the search keeps band 2 and then picks band 1 by the margins. The bench's tie zone covered only the next band's bottom, not the fastest band's own.
3. After the first run of a sweep, the bench's reset waited half a period, so every later run read and wrote the logic mid-cycle. The loop still locked, but the count windows saw the feedback edges half a period away from the first run, which moved a count at the ff trim boundary (T/D - 8 = -0.5).

**Fix.** The bench judges the trim by the law at the code pair that the logic drove, with the plant's own frequencies and one count either way on each window, and gives the model's trim as a figure only. The accepted bands include every band that a count of quantisation at any compared band end can select. The reset aligns to a reference edge before its first step.

**Run.** Full sweeps before and after the fix: DR-1 (N = 10 to 20, and N = 15 with the target in 1 % steps across one band step), DR-2 (ring offset -12 to +12 % in 1 % steps, N = 10 and 20) and DR-3 (10,000 cycles after first lock, 1 ps edge noise, N = 10 and 20), at tt, ss and ff on the datasheet stand-in sets. After the fix: 9 cases, 0 failed checks, no loss of lock and no return to a faster gear in any DR-3 run, 338 s of CPU.
