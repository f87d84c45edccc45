# 170 Sampler decision without a capture flop

**Symptom.** The sampler's decision `early` reached 65 flip-flops of the logic, all 18 bits of the accumulator among them, and the sampler changes it on the same reference edge at which those flops take it. The hold is met only while the sampler's clock-to-output delay exceeds the logic's clock insertion plus hold. The sampler bench gives 20.74 ps at ff and 27.87 ps at tt for a rising decision (doc/results/blocks.md, make blocks, schematic), a margin that a clock tree can use up. A zero-delay RTL run cannot show the hazard.

**Cause.** If the accumulator's bits split between two decisions, its total mixes the two candidates. At a total of 0x20000 in gear 4, the candidates are 0x20004 and 0x1FFFC, and their bits can mix into 0x3FFFC (DAC 4095) or 0x00004 (DAC 0).

**Fix.** gorelock_ctrl takes `early` into one flop on the falling reference edge (`decision`), where it has settled for about 1.9 ns. The accumulator and lock_detect take `decision`, and no other module reads `early`. The decision made at rising edge k is still used at edge k + 1, so the latency is unchanged, and the path from the flop to its users is half a cycle (2 ns). In Yosys 0.69 with read_slang, `early` drives a single cell, a negative-edge flop, in the flattened design (2,475 cells, no latch).

The transistor loop bench co-simulates accumulator.sv alone in d_cosim. Its clock is ref through two kit inverters and a 1 ps bridge, and `early` reaches it through a 1 ps bridge. The cosim accumulator therefore takes the decision of the previous rising edge at each edge, as long as the sampler's delay exceeds that of the two inverters. That is the decision that the capture flop gives the whole logic on the same edge, so the settling and ten-cycle runs stay valid. accumulator.sv is unchanged.

**Test.** late_decision_case in the logic bench forces `early` to 1, and in its second run to 0, from 3 ns after every write of the plant until the next decision, that is across the rising edge at which the logic acts on it. On 0442143 both runs locked after 4697 cycles at tt, N = 20, held a mean skew of -1.37 ps with the DAC at 2621 to 2622, and never lost lock. On the RTL of cf54b04 both runs missed lock within 8000 cycles.

**Run.** `python3 benches/logic.py` at 0442143 (0 failed checks in 31 cases, 109.5 s of CPU), and `python3 benches/logic.py --cases "late_decision|wake_write"` on a copy of cf54b04 with the new bench files.
