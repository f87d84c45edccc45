# 76 Oscillator frequencies in short stepped runs

**Symptom.** A stepped run of ring, ring bias, DAC and bias at tt (band 6, codes 2340 then 2468, 2 ns each) gave 0.713 MHz an LSB, where two separate 7 ns runs at codes 2346 and 2468 gave 0.558 MHz an LSB. The first code read 800 ppm low after 2 ns, and the ring's period scattered by about 60 ppm from one period to the next.

**Cause.** Three effects.
1. The running ring's gate charge shifts pbias and nbias by a few tenths of a millivolt from their DC levels, and the 100 fF hold capacitors let that shift settle with a time constant of 0.49 ns at tt and 0.79 ns at ss. Every start and every band or code step settles with it.
2. A code step of the first-cut DAC leaves a tail that had not gone after 2 ns, so the second code read 18 MHz high.
3. Crossings taken by linear interpolation between time points 2.5 ps apart scatter the periods by about 60 ppm.

**Fix.** gorelock.fit measures each frequency as the final value of a fit to the ring's edge count, k(t) = k0 + f t + A tau (1 - exp(-t / tau)), over a window that starts 2.4 time constants into its segment, with tau fitted on the first segment of the first run. No run steps the DAC code. Each code of the chosen band has its own run, and K_dac comes from two such codes. Kv is K_dac scaled by the ratio of the DC shifts of the summing node (isum) for a vctrl step and for a code step, because the code and vctrl reach the ring only through that node. Crossings come from the cubic through the four time points around each one, which leaves under 10 ppm of scatter.

**Run.** Scratch runs at tt with the first-cut cells: separate 7 ns runs at codes 2346 and 2468 and at 2346 with vctrl 20 mV either side of vref (Kv 1.30 GHz/V), against the search, which returned code 2347 at +40 ppm (the 7 ns run gives +50 ppm there), 0.571 MHz an LSB and Kv 1.32 GHz/V. With the hold capacitors at 20 fF in a scratch copy of ring_bias the start settled in about 1 ns instead of 2.5 ns.
