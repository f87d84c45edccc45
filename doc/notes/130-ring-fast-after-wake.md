# 130 Ring off by hundreds of ppm 5 ns after wake

**Symptom.** The wake runs of the model bench at tt restart the ring within 20 ps of stby falling, but the second period after wake is 5.8 % fast at ratio 10 (band 2) and 8.2 % fast at ratio 20 (band 6). Five nanoseconds after wake the ring is still off the frequency that the oscillator fit measured at the same band and code, as the next table gives. DR-4 asks for 100 ppm at 5 ns.

| Wake run | Error 5 ns after wake (ppm) | Largest error later (ppm) |
|---|---|---|
| tt, ratio 10 | 288 | 121 |
| tt, ratio 20 | 708 | 663 |
| ss, ratio 10 | 575 | 294 |
| ss, ratio 20 | 827 | 785 |
| ff, ratio 10 | 530 | 467 |
| ff, ratio 20 | -320 | -286 |

**Cause.** A scratch copy of the ratio 20 wake deck, with a 0 V source between the DAC output and the summing node and the internal nodes saved, gave the values below (tt, band 6, code 2632, 0.6 ns of standby).

| Node | Before standby | End of standby | 0.3 ns after wake | 1 ns | 2 ns | 5.5 ns |
|---|---|---|---|---|---|---|
| DAC output current (uA) | 9.95 | 0.15 | 11.09 | 10.31 | 9.98 | 9.72 |
| DAC cascode gate cgate (V) | 0.4538 | 0.3665 | 0.4178 | 0.4451 | 0.4596 | 0.4549 |
| summing node (V) | 0.4348 | 0.6334 | 0.4293 | 0.4331 | 0.4343 | 0.4349 |
| vctrl pair mirror vmir (V) | 0.3968 | 0.5360 | 0.4042 | 0.3968 | 0.3968 | 0.3968 |
| base mirror drain nbsw (V) | 0.3615 | 0.0000 | 0.3596 | 0.3610 | 0.3615 | 0.3617 |

The base mirror, its filter node and the vctrl pair are back within 1 mV in 1 ns. The DAC is not. Its cascode gate cgate, which is meant to be held while en is low, is pulled 87 mV down at the standby edge and is kicked back and past its level at wake, so the DAC current is 11 % high 0.3 ns after wake and 2.3 % low 5.5 ns after it, with cgate still 1.1 mV off. The first nanosecond of the restart is also set by the summing node, which standby leaves 0.2 V high. The sum of these effects was not split further in this work.

**Fix.** None was made in the circuits. The loop closes seven reference cycles (28 ns) after wake, so the relock model takes the largest error after 5 ns as a constant ring offset, added to each held-code offset. Candidates for a change of the DAC are to keep its cascode bias running in standby and gate only the output, or to hold cgate through a larger and lower-impedance path. Either must be weighed against the standby draw (40.5 uW of 50 uW at tt).

**Run.** Model bench through `signoff sim -j 1 signoff/dev-wake.toml model --corner tt`, `--corner ss` and `--corner ff` at 68a15cc (runs wake_n10 and wake_n20), and a scratch copy of the ratio 20 wake deck with the DAC current source and extra saves.
