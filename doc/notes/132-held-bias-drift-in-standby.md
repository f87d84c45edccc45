# 132 Held bias drifts out within a microsecond of standby

**Symptom.** The leakage runs of the model bench put the drift of the held levels at about -120,000 ppm of ring frequency a microsecond at tt, -2,150,000 at ss and -21,000 at ff (hold_drift_n10_ppm_per_us and hold_drift_n20_ppm_per_us). The held bias therefore keeps the ring within 1 % for only about 80 ns of standby at tt, 5 ns at ss (125 C) and 0.5 us at ff (-40 C).

**Cause.** In standby the summing node rises towards vdd and nbdiode falls towards ground, because their currents are cut. The pass gates that isolate pbias and nbias are open, but their off current and the gate leakage of the stage devices still reach the hold nodes. The next table gives the values of the leakage runs (standby operating point with the hold nodes forced at their held levels, band and code of each ratio). The drift rates hold only near the held levels, since the leakage falls as a node approaches its source.

| Figure | tt, ratio 10 | tt, ratio 20 | ss, ratio 10 | ss, ratio 20 | ff, ratio 10 | ff, ratio 20 |
|---|---|---|---|---|---|---|
| held pbias / nbias (V) | 0.445 / 0.250 | 0.450 / 0.247 | 0.443 / 0.239 | 0.449 / 0.236 | 0.470 / 0.246 | 0.466 / 0.250 |
| current into pbias / nbias (nA) | 1.85 / -0.42 | 1.81 / -0.41 | 53.1 / -4.42 | 52.8 / -4.40 | 0.265 / -0.028 | 0.284 / -0.029 |
| hold node capacitance pbias / nbias (fF) | 169 / 148 | 168 / 147 | 173 / 155 | 172 / 154 | 166 / 142 | 168 / 143 |
| pbias / nbias drift (mV/us) | 11.0 / -2.8 | 10.8 / -2.8 | 307 / -28.6 | 307 / -28.6 | 1.60 / -0.19 | 1.69 / -0.20 |
| head / tail gm/Id at the held level (1/V) | 16.6 / 19.1 | 17.2 / 19.5 | 12.2 / 15.1 | 12.6 / 15.4 | 23.1 / 24.9 | 22.3 / 23.9 |

Both drifts lower the stage currents. The frequency figure takes half the fractional change of the head current plus half that of the tail current, because every stage edge is driven by one or the other. The ring follows its sum current only as about its 0.75 power, so the figure reads somewhat high.

**Fix.** None was made. At wake the pass gates close and the diodes set pbias and nbias again within a few nanoseconds, so the drift enlarges the restart transient and is not held into lock. The wake runs of the bench stay in standby for 0.6 ns and do not show a wake after a long standby. Off current could be cut by longer or higher-threshold pass devices, at the cost of a slower restart (design note "Ring bias settles slowly behind the hold switches"). The DAC's held source gate leaks in the same way and matters more, since it recovers through its 2 us filter (design note "Ring 20 % slow after a long standby").

**Run.** Model bench through `signoff sim -j 1 signoff/dev-wake.toml model --corner tt`, `--corner ss` and `--corner ff` at 68a15cc, runs hold_drift_n10 and hold_drift_n20.
