# 172 Pump enabled on the edge that releases the divider

**Symptom.** After a cold start, a loss of lock or a ratio write, the sequencer left CLOSE for TRACK on one edge, which released the divider and enabled the pump together. The divider's first feedback edge comes 18 to 19 ring periods after its release at ratio 20 (3.6 to 4.1 ns at the corners), so `up` was on with the pump running for most of a reference period. This is the case of design note "Pump enabled across wake", whose fix was made on the wake path only.

**Cause.** div_rst was decoded from CLOSE as a whole, and cp_en from TRACK, so the divider ran only from the edge that enabled the pump.

**Fix.** CLOSE holds the divider in reset for DIVIDER_RESET cycles and releases it on its last edge, one cycle before TRACK enables the pump, as WAKE does. The length of CLOSE is unchanged. Every closure path (cold start, loss of lock, ratio write in lock or in FAIL, recalibration on wake) passes through CLOSE, and the wake path through WAKE.

**Test.** sequencer_controls (tests/logic/test_modules.py) runs the sequencer through every closure path and checks that div_rst is low at least one cycle before cp_en rises, exactly one on the paths through CLOSE, and that cp_en is high only in TRACK. The logic bench watches every closure of every case for the same rule ("divider released a cycle before the pump"). On 0442143 the 52 closures of the 31 cases were released one cycle ahead. On cf54b04 sequencer_controls failed at the cold start (released 0 cycles before the pump), and the bench rule failed at every closure through CLOSE.

**Run.** `python3 -m pytest -q tests/logic/test_modules.py` and `python3 benches/logic.py` at 0442143, and the same test and `python3 benches/logic.py --cases "late_decision|wake_write"` on a copy of cf54b04 with the new test files. The order on the transistor core is in design note "Closure order on the transistor core".
