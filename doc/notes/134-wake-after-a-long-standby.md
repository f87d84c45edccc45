# 134 Ring 20 % slow after a long standby

**Symptom.** A scratch wake run that starts from the standby operating point, which is the state that every held node leaks to after a long enough standby, restarted the ring at tt, ratio 20 (band 6, code 2632), at 20 % below the frequency that the oscillator fit measured at that band and code. The error was -198,000 ppm 3.4 ns after wake and -202,000 ppm 5.4 ns after it, and still growing.

**Cause.** The next table gives the held nodes at the standby operating point and at the end of the run, against their running levels from the wake run of design note 130.

| Node | Running (V) | Standby operating point (V) | 5.4 ns after wake (V) |
|---|---|---|---|
| DAC source gate ngate | 0.280 | 0.095 | 0.096 |
| DAC cascode gate cgate | 0.454 | 0.402 | 0.451 |
| pbias | 0.435 | 0.693 | 0.453 |
| nbias | 0.258 | 0.032 | 0.243 |
| base filter nbfilt | 0.354 | 0.354 | 0.354 |

pbias and nbias are set again by their diodes within a few nanoseconds (to the levels of the smaller sum current), and the base filter is kept charged because its standby switch sits in the mirror's drain. The DAC's coarse source gate is not. In standby its 1 pF filter capacitor is isolated by the off switch Nhold, whose leakage discharges it towards the unbiased replica node, so the DAC current is almost zero at wake. ngate then recovers through the 2 MOhm filter resistor with a time constant of about 2 us. How long a standby this takes was not simulated. The leakage into the hold nodes of pbias and nbias rose 29 times from tt to ss (design note "Held bias drifts out within a microsecond of standby"), and a like rise can be expected here.

**Fix.** None was made. After a standby long enough for ngate to droop by a few millivolts, the held DAC code no longer sets the ring within the 0.5 % that the relock sweep covers, and the loop must recover a ring error far outside its gears or recalibrate. Options are to keep the DAC's replica and filter biased in standby (about 1 uA, 0.7 uW) and gate only its output, or to refresh ngate with a short wake of the DAC bias before the ring is released. The relock figure of the model bench covers only standbys short enough that the held codes stay within 0.5 %.

**Run.** Scratch copy of the ratio 20 wake deck of the model bench at tt with the ring held in standby from the operating point, woken 0.2 ns into the run and simulated to 5.6 ns (74 s of CPU).
