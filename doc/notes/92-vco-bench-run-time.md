# 92 vco bench run time

**Symptom.** With the corner scales in place, the two-run vco bench took 259 s of CPU at tt and 272 to 285 s at ss, ff and the crossings, over the 240 s a corner that the three CI corners allow it.

**Cause.** Every point of both runs was taken at the 4 ps maximum step, which the fastest band at ff, 0.665 V and 125 C needs (7.4 GHz, 34 points a period), although the bands 0 to 3 run at 1.25 to 4.4 GHz. Each run also starts with an operating point that takes about 1700 Newton iterations in dynamic gmin stepping, 8 to 12 s of CPU.

**Fix.** The bench walks four transients: bands 0 to 3 and bands 4 to 7, at DAC zero and at full scale. The step of each run gives 30 points a period at its own fastest band at ff, 0.665 V and 125 C (9.7, 5.7, 7.6 and 4.5 ps). Every run starts from the operating point of band 0, which converges at every condition (note 61), and the upper runs set band2 together with the ring start. vco_post.py takes a control change within 150 ps of the start as part of the start. The start of an upper run settles the ring and the fast heads at once, and at ss its window moved by 0.51 % after the 1.8 ns that vco_post.py allowed, so the start settling is 2.4 ns and the first segments are 0.6 ns longer. Larger steps take more Newton iterations a point (4.6 at 9.7 ps against 3.7 at 4 ps), so the four runs save less than their point count. Against the two-run bench the band edges moved by 0.23 % at most and the lowest overlap by under 0.5 points.

The following table gives the CPU time of the vco bench with each scheme, measured on the shared machine at a load of about seven.

| Condition            | Two runs, 4 ps (s) | Four runs (s) |
|----------------------|--------------------|---------------|
| tt, 0.7 V, 25 C      | 259                | 201           |
| ss, 0.665 V, 125 C   | 277                | 212           |
| ff, 0.735 V, -40 C   | 285                | 237           |
| ss, 0.665 V, -40 C   | 282                | 222           |
| ff, 0.665 V, 125 C   | 281                | 230           |
| ff, 0.735 V, 125 C   | 272                | 220           |

The operating points take about 45 s of the ff run. Nodesets on every node let two of the four converge without gmin stepping, but a deck that lists the internal nodes of every cell was not kept.

**Run.** benches/vco.sp through `signoff sim` at tt, ss and ff with 34 and 30 points a period, and at the three crossings with 30, against the two-run bench at the same six conditions.
