# 86 Settling run limited to 2.5 ps steps

**Symptom.** The settling run cost about 1.5 s of CPU a simulated nanosecond at tt, ratio 20, although its fitted oscillator has no edges between reference edges. With a largest step of 5, 10 or 20 ps it ended in "timestep too small" within the first reference edge, at 1.017 to 1.023 ns, under trap and under gear alike. With the accumulator and its bridges taken out, a 20 ps run passed the reference edge and stopped at the next fb falling edge with "trouble with node xrefa.n_m0_d", a node of the reference driver.

**Cause.** Once the step has grown between edges, the first steps through a fast edge of a kit cell or of the fb output stage are several picoseconds long, and from such a point ngspice finds no converged next point at any step. The kit cells carry their extracted parasitic networks, with time constants far below a femtosecond. A 2.5 ps step, which every whole-core run already uses, never reaches that state. The whole core fails the same way at 5 ps (preset deck, 2.65 ns), so those runs keep 2.5 ps as well.

**Fix.** None that saves time. The step was held to 2.5 ps in windows of -150 to +250 ps around every reference and fb edge by the breakpoints of a dummy PWL source, with 20 ps allowed between them. The run then finished, but ngspice restarts at a tenth of the breakpoint spacing after every breakpoint, so the windows averaged 0.56 ps a step and the run took 571 points a nanosecond against 400 at a plain 2.5 ps. The settling run keeps a largest step of 2.5 ps, and its length is set from the model's settling point for the same start (settling_length in benches/loop.py).

**Run.** Scratch settling decks of benches/loop.py at tt, ratio 20, code 2337: largest steps of 2.5 ps (passes, 2.4 s/ns), 5 ps with windows around the reference rising edges only (stopped at 57.0 ns, an fb edge outside the windows), 5 and 20 ps without windows, trap and gear, and 20 ps without any A device. `signoff sim signoff/dev-loopbench.toml loop --corner tt --at ratio=20` with the windows (finished, 571 points a nanosecond).
