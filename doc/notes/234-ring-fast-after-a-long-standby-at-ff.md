# 234 Ring fast after a long standby at ff (open)

**Symptom.** Woken from the standby operating point, the ring ran +10,511 ppm (ratio 10) and +18,194 ppm (ratio 20) off the fit 5 ns after wake at ff, where a 0.6 ns standby left +546 and +139 ppm. At tt the long standby left +313 and +95 ppm, and at ss -1,120 and -120 ppm. At ff 68 of the 170 relock cases then do not settle within the sweep's 250 cycles (design note "Wake runs on the OTA resistor and pump"). These are the runs on the cells of 6c1c4de; with the ring bias of a018baf the long standby gives +9,539 and +17,476 ppm at ff.

**Cause.** A copy of the ff run at ratio 20 (band 6, code 3365) with the bias nodes saved gave the following levels, against the operating point of the awake core at the same codes.

| Node at ff | Awake (mV) | 0.05 ns after wake | 1 ns | 5 ns |
|---|---|---|---|---|
| DAC reference diode nraw | 294.1 | 294.0 | 326.8 | 327.0 |
| DAC cascode gate (idac) | 485.2 | 485.2 | 538.0 | 538.2 |
| DAC source gate ngate | 294.0 | 294.1 | 295.9 | 295.9 |
| base filter nbfilt | 350.5 | 350.5 | 350.6 | 350.6 |
| vctrl over vref | 2.25 | 2.24 | 4.46 | 2.35 |
| summing node (pbias) | 448.8 | 708.4 | 437.1 | 447.6 |

The ring bias is back within 1.2 mV of its awake levels in 2 ns, and vctrl within 0.1 mV of its rest after 5 ns (about +37 ppm). The DAC is not. Its source gate comes out of the wake 1.9 mV high and stays there, since it recovers through its filter over microseconds, and its reference diode and cascode gate sit 33 and 53 mV above their awake levels, falling by about 0.5 mV a nanosecond. The ring runs fast by the DAC's excess current. The same source gate came out low before the DAC's wake charge compensation was added (design note "DAC current low after a long standby"), so at ff the compensation returns more charge than the sources take.

**Fix.** None in the cells of this part. The DAC's compensation and its reference at ff belong to the DAC's own work, and the relock row at ff waits for it.

**Run.** The long wake run at ratio 20 of `signoff sim signoff/gorelock.toml model --corner ff -j 1` at ecf8973 (cells of 6c1c4de), and a copy of its deck with the bias nodes saved in plain ngspice. The awake levels are the start point of the short run of the same bench.
