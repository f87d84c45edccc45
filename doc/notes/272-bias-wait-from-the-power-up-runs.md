# 272 Bias wait set from the power-up runs

**Symptom.** The power-up bench put the ring current within 100 ppm of its final value 80, 100 and 61 us after the supply ramp at tt, ss and ff, set by the DAC's source filter of 2 MOhm and 4 pF (design note "Power-up wait set by the bias filters"). BIAS_SETTLE was 6144 cycles (24.6 us) on a 14-bit timer, which holds at most 65.5 us.

**Cause.** The DAC's source filter grew from 1 to 4 pF to lower its kick at wake (design note "DAC stopped at its source rail"), which made its time constant about 8 us.

**Fix.** The sequencer's timer is 16 bits wide and BIAS_SETTLE is 36,000 cycles (144 us), 44 % over the ss figure. The module test sequencer_controls and the reset test take their waits from the package. The logic bench passed with 0 failures in 31 cases and 0 unknown reset outputs, in 184 s of CPU against 123 s at 6144 cycles, and the module test of the sequencer takes about 54 s of the unit tests.

**Run.** `python3 benches/logic.py` at ed25532, and the unit tests.
