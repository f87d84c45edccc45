# 271 Settling run stopped at an edge-window breakpoint

**Symptom.** In the sign-off run of f7e180a the loop bench at ff, ratio 20, stopped in its settling run at 161.928 ns with "Timestep too small ... cause unrecorded", so every loop row at that corner and ratio went unmeasured.

**Cause.** The stop fell on a breakpoint of the edge-window pacing source (a window point every 6 ps), while fb was falling through the fitted oscillator's output stage. It came at the same time with trap in place of gear, with xtrtol 5 in place of 7 and with a 19 ps step between windows, so it was the breakpoint and not the step. The same deck with every window point moved 1 ps later, or with that one point left out, ran through.

**Fix.** When ngspice stops the settling run, the bench makes it once more with every window and fine span moved 1 ps later (WINDOW_RETRY), prints settling_retry_shift_ps, and checks the edges against the moved windows. Any other fault, or a second stop, still fails the bench. Tests cover the retry, a fault that is not retried, a second stop and a first run that finishes.

**Run.** Copies of the settling deck of that run in plain ngspice (about 300 s of CPU each), then `signoff sim signoff/gorelock.toml loop --corner ff --at ratio=20 -j 1` at 6a45e8b: the retried run stopped with its figures complete at 194.9 ns, with 27 held cycles, settling drift 0.002 ps, swing 3.55 ps and a model error of 6.1 %. Its fit drift read 3.39 ps against the 2 ps row, from the 74 ppm preset error (design note "Held-cycle drift from the preset error at ff").
