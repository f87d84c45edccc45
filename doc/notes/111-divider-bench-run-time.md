# 111 Divider bench run time

**Symptom.** With each condition's own resistor and capacitor scale, the divider bench took about 30 minutes a condition. At tt it used 28.5 CPU-minutes and was stopped by the 30-minute time-out of `signoff sim` before ratios 18 to 20 at 8.4 GHz had run. In the first make blocks run with a larger step, every ratio at ss read as an error (ratio10_meas = 14.59, fbhigh10_ns = 0.009).

**Cause.** The bench runs 22 transients (ratios 10 to 20 at 5.0 and 8.4 GHz), each from power-up through the reset latency to the second fb edge. Every transient was capped at a 1 ps step, which is 200 points an input cycle at 5 GHz. A profile of ratio 20 at 5 GHz and tt gave 9970 time points for 9.4 ns, every one at the cap and none rejected, with 2.9 Newton iterations a point and 129 s of CPU. The error control would take longer steps, so the cap alone set the cost.

The cap cannot be raised freely. At 4 ps the same transient stopped with "timestep too small" inside the kit clock driver (xck1.n_m0_d) on one of the first clock edges at ff, -40 C, and at 5 ps it stopped the same way at tt after about 40 edges. Gear integration and a trapezoidal damping factor (xmu = 0.45) stopped at the same node at 4 ps. At 2.5 ps and 2 ps the transient ran to the end at ff.

The ss failure came from the measures. At ss and 125 C, fb rises for 9 ps at 43 ps, while the supplies ramp and the divider is held in reset, and the deck took this pulse as the first fb edge. The divider itself counted correctly, since the second edge it found was the true first edge after the reset release.

**Fix.** The step cap is 2 ps at both input frequencies. Each transient ends two input cycles earlier than before, which still leaves 1.99 input cycles or more after the second fb edge at every condition. The fb measures start at the reset release (0.8 ns). Every ratio and every printed figure is kept. The following table compares the figures at tt.

| Figure                               | 1 ps cap      | 2 ps cap |
|--------------------------------------|---------------|----------|
| ratio10_meas to ratio20_meas         | 10 to 20      | 10 to 20 |
| ratio10_meas_8g4 to ratio17_meas_8g4 | 10 to 17      | 10 to 17 |
| ratio18_meas_8g4 to ratio20_meas_8g4 | not run       | 18 to 20 |
| fbhigh, even ratios (ns)             | 1.00737       | 1.00724  |
| fbhigh, odd ratios (ns)              | 1.00689       | 1.00671  |
| lat, ratios 10 to 15 (cycles)        | 10            | 10       |
| lat, ratios 16 to 20 (cycles)        | 18            | 18       |
| pdiv_uw                              | 43.94         | 44.02    |
| fb_delay_ps                          | 29.72         | 29.93    |
| CPU at tt (s)                        | 1721, stopped | 1008     |

In the recorded make blocks run the bench took 1008 to 1130 s of CPU a condition, beside two other simulations. At the 2 ps cap the error control sets part of the steps (5271 points for the 9.4 ns transient at ff, 1.8 ps on average), so a larger cap would save less than its ratio. The bench has a 45-minute time-out in benches/blocks.toml.

**Run.** benches/divider.sp through `signoff sim benches/blocks.toml divider` at tt with the 1 ps cap, single transients of ratio 20 at 5 GHz with caps of 1, 4, 5 and 6.7 ps at tt, 2, 2.5 and 4 ps at ff (gear and xmu = 0.45 at 4 ps too) and 4 ps at both crossings, and the make blocks runs of doc/results/blocks.md.
