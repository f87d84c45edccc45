# 102 Logic bench CPU

**Symptom.** The logic bench took 501 s and 543 s of CPU on the recorded sets under load, against 4 CPU-minutes in CI, where it runs twice (once for its rows and once with the planted band-search fault).

**Cause.** The run at e295ad2 took 359,105 reference cycles at 1.51 ms a cycle. A profile of the plant alone (1500 cycles in lock at tt, N = 20) gave 1.56 ms a cycle, three quarters of it in the OTA's table lookups, which call NumPy's interp, searchsorted and clip on one scalar at a time, about 40 times a cycle. The cocotb scheduler, the bus and the harness add about 0.2 ms a cycle. With the fault planted, every case that waits for lock ran to the 8000-cycle cap, although the sequencer had reached FAIL, which it leaves only on a ratio write or standby, after 1076 or 3489 cycles.

**Fix.**
1. The harness replaces the plant's OTA with ListOta, a subclass that looks up the same table in Python lists with bisect and np.interp's own arithmetic. Its values equal the model's to the bit (tests/logic/test_logic_bench.py), and the plant takes 0.43 ms a cycle.
2. A wait for lock ends when the sequencer reaches FAIL, and the check then reports FAIL and the cycle count.
3. In CI, DR-2 runs in 6 % steps (-12 to +12 %) and the DR-1 band step in 2 % steps. `make logic-sweeps` runs both in 1 % steps at tt, ss and ff, with DR-3, and writes doc/results/logic_sweeps.md.
4. Holds whose outcome is settled within a few hundred cycles are shorter: 500 and 1000 cycles around the steps of noise_and_steps_case, and 300 cycles of band_fail_case in FAIL.

No case was dropped. ratio_in_lock_case (note 84) and the second gain of trim_limit_case (note 101) were added.

The following table gives the runs before and after. The fault run reported 68 failed checks. Other simulations ran on the machine at the same time, and in one run the CPU a cycle varied from 0.37 to 0.61 ms between cases. The two CI runs together took 211 s.

| Run | Cases | Reference cycles | CPU (s) |
|---|---|---|---|
| e295ad2, rows | 26 | 359,105 | 543 |
| c27df39, rows | 28 | 313,431 | 152 |
| c27df39, band search inverted | 28 | 105,704 | 59 |

**Run.** `python3 benches/logic.py` at e295ad2, `signoff sim signoff/dev-logic.toml logic` at c27df39, and the same bench on a copy with tests/cases/band_search_inverted.patch applied.
