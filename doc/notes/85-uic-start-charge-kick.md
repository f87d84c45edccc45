# 85 Whole-core runs started 6 % fast from a uic start

**Symptom.** At tt, band 6 and DAC code 1859, the whole transistor core of the loop bench ran at 4.99 to 5.00 GHz, while ring, ring bias, DAC and bias alone ran at 4.69 GHz, and the vco bench's band table gives 4.72 GHz at that code. Taking out the divider, buffer, PFD, pump, OTA and sampler from the core one group at a time left it near 4.95 GHz, so none of them was the cause.

**Cause.** Every whole-core run started with `uic` from an operating point of the core less its PFD and divider. Under `uic` the OSDI devices start with no charge, so in the first step their gate charge is drawn from the nodes around them. In the run the first time point already differed from the start point (isum at 0.679 V against 0.421 V), and the filtered gate of the DAC sources (ngate, 2 MOhm and 1 pF) rose from 0.1583 V to 0.1640 V within 0.5 ns. At 11 nA a fin in weak inversion 6 mV is about 20 % more DAC current, and the ring ran 6 % fast for the whole run, because that node settles in microseconds. A single nmos with its gate on 2 MOhm and 1 pF, started with `uic` from its own operating point, showed the same jump of 1.7 mV in the first femtosecond. The searched preset codes and all whole-core figures of the first loop rest on this error.

**Fix.** Every run now starts from the operating point of its own deck, found with the PFD held idle and the 10 GOhm shunt (design note "Start point lost at -40 C"), and the run holds that point by `.ic` on every node without `uic`, so that ngspice solves its first point with the charges that belong to it. The run carries no shunt. From the new start the whole core gave 4.724 GHz at code 1859, and ngate stayed at 0.15790 V over the run.

**Run.** Scratch runs at tt, ratio 20, band 6, code 1859: the preset deck of benches/loop.py with `uic` (4.978 GHz over 1.5 to 3.5 ns) and from its own operating point without `uic` (4.723 GHz over 3 to 4 ns), cores with the divider and buffer, then also PFD, pump, OTA and sampler replaced by loads (4.940 GHz), the oscillator alone with INVx2, INVx1 and no loads (4.685, 4.718 and 4.750 GHz), and the one-device `uic` deck.
