# 173 Divider reset and pump enable decoded from the state bits

**Symptom.** div_rst and cp_en left the logic as decodes of the sequencer's state bits, and div_rst also as an OR with the standby controller's `hold`. From WAKE to TRACK (1001 to 0110) the bits can pass codes that decode div_rst high (0000, 0001, 0101 or 1000), and the divider resets at once.

**Cause.** No register stood between the state and these two pins, unlike out_en and stby.

**Fix.** The sequencer's transitions are an always_comb block of next values, and one register block takes them. div_rst and cp_en are flops in that block, decoded from the next state and, for div_rst in CLOSE, from the next timer. The OR with `hold` is gone. The divider is now reset on the edge that enters HOLD, one edge after `hold` rises and together with cp_en falling, where before it was reset an edge earlier with the pump still enabled for that cycle. stby still rises two cycles later. In Yosys 0.69 with read_slang, cp_en is the output of a $_DFF_PN0_ and div_rst of a $_DFF_PN1_ in the flattened design.

**Test.** sequencer_controls (tests/logic/test_modules.py) lays every other state code on the state register for 10 ps in every cycle of every closure path and of the standby entry, as a state bit that switches late would, and div_rst and cp_en must not move. On 0442143 the test passed. On cf54b04 div_rst fell when code 2 was laid on BIAS in the first cycle.

**Run.** `python3 -m pytest -q tests/logic/test_modules.py` at 0442143 and on a copy of cf54b04 with the new test file, and `yosys -m slang` with read_slang and synth -flatten on rtl/*.sv at 0442143.
