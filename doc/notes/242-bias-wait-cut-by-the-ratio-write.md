# 242 Bias wait cut short by the ratio write

**Symptom.** The sequencer waited BIAS_SETTLE = 64 reference cycles (256 ns) after reset, against bias filters of the ring bias and the DAC that charge in about 2 us (2.6 us at ss) (design review finding R4-8). Its timer was 7 bits wide, so a longer wait could not be set. A ratio write in BIAS also moved the sequencer to RESTART, which waits DIVIDER_RESET cycles only. Software writes the ratio just after reset, as every logic bench case does a few cycles after it, so in practice the band search started a few cycles after reset, whatever BIAS_SETTLE was.

**Cause.** The rule that a ratio write restarts calibration from any state but standby also applied to BIAS, where calibration has not begun.

**Fix.** The timer is 14 bits wide (up to 16383 cycles, 65.5 us) and BIAS_SETTLE is 6144 cycles (24.6 us) until the power-up run sets its final value. A ratio write in BIAS leaves the wait running. A write on the wait's last edge adds DIVIDER_RESET cycles, so the band search never starts on the edge that changes the ratio. The module test sequencer_controls requires a cold start of exactly BIAS_SETTLE cycles in BIAS, BIAS_SETTLE + 1 after a wake that recalibrates, the same with a write 10 cycles into the wait, and DIVIDER_RESET + 1 more with a write on its last edge. The reset test runs BIAS_SETTLE + 400 cycles after each reset, so that its second reset still falls in a calibration.

The logic bench now spends about 6,150 of every cold start's cycles in BIAS. Its harness integrates the plant over the wait in one piece with Plant.idle, because there the divider is held in reset and the pump is off, and it clocks the logic through the wait with the drive word held. Before and after the wait it checks that the controls are those of BIAS, that the timer has counted down exactly, and that nothing else has moved. After 300 cycles Plant.idle gives the ripple node within 1 uV and the first feedback edges after the release within 0.5 ps of 300 single steps (model tests). The reference cycles of the bench rose from 362,485 to 805,280, as listed in the following table. The fault run applies tests/cases/band_search_inverted.patch to a copy.

| Run | Commit | Cases | Checks | Failed | Reference cycles | CPU (s) |
|---|---|---|---|---|---|---|
| rows | c8d2fe2 | 31 | 802 | 0 | 362,485 | 101.7 |
| rows | ca1262d | 31 | 864 | 0 | 805,280 | 123.3 |
| band search inverted | c8d2fe2 | 31 | | 71 | 108,956 | 46.7 |
| band search inverted | ca1262d | 31 | | 71 | 514,136 | 44.0 |

Other simulations shared the machine, so CPU differences of about 20 % are within its load (the accumulator change alone gave 120.0 s on the rows). The module tests of the logic took 75 s, 12.7 s of them in sequencer_controls, which runs four bias waits.

The stock flow routed the logic with the wider timer with no violation. The slacks of the extracted layout are listed in the following table against the sign-off run of 9e2a146.

| Figure | 9e2a146 | ca1262d |
|---|---|---|
| detailed-route violations | 0 | 0 |
| setup slack, slow / fast library (ns) | 0.423 / 0.889 | 0.344 / 0.854 |
| hold slack, slow / fast library (ns) | 0.014 / 0.012 | 0.026 / 0.015 |

Synthesis gave 2855 cells (385 um2), and the flow took 1139.5 s of CPU on one thread.

**Run.** `signoff sim signoff/gorelock.toml flow -j 1 --out build/h4/flow` at ca1262d, `SIGNOFF_DIR=build/h4/logic_before python3 benches/logic.py` at c8d2fe2 and `SIGNOFF_DIR=build/h4/logic_after python3 benches/logic.py` at ca1262d, the same in clean exports of both commits with the fault patch applied, and `python3 -m pytest -q tests/logic/test_modules.py tests/test_model.py`.
