# 233 Wake error against the oscillator fit

**Symptom.** After a standby of 0.6 ns the ring read +123 to +546 ppm 5 ns after wake at tt and ff (design note "Wake runs on the OTA resistor and pump"), although the ring bias and the DAC of this round recover from a short standby within a few nanoseconds.

**Cause.** The error is read against the oscillator fit's frequency at the same band and code, moved by Kv times the OTA's rest offset. That reference carries the fit's own error. A copy of the short run at tt and ratio 20 (band 6, code 2646), with stby held low so that the ring never stops, settles within 1.5 ns and runs at 5.00465 GHz (standard deviation of its periods 18 kHz from 1.5 to 7 ns), 141 ppm above the reference of 5.00395 GHz. Against that copy, the woken ring is -18 ppm off 5 ns after wake, where the figure against the fit reads +123 ppm. The same copy at ratio 10 (band 2, code 2358) gives the second pair of rows.

| Ring at tt | Frequency 5 ns after wake (GHz) | Against the fit (ppm) | Against the ring without standby (ppm) |
|---|---|---|---|
| ratio 20, never stopped | 5.00465 | +141 | 0 |
| ratio 20, woken after 0.6 ns of standby | 5.00456 | +123 | -18 |
| ratio 10, never stopped | 2.50286 | +202 | 0 |
| ratio 10, woken after 0.6 ns of standby | 2.50290 | +216 | +14 |

After a short standby the ring is therefore within 20 ppm of where it ran before, at both ratios at tt.

**Fix.** None made. The row wake_error_5ns is defined against the fit, so the figure keeps that reference, and its error of about 100 ppm is as large as the limit. Either of two references would remove it: a run of the same deck without standby (about 100 s of CPU a ratio at tt), or the ring's own periods before the short standby, which needs a longer run before it at ratio 10, where 1 ns holds only two periods after the kick. Both measure the change that standby makes at the held codes, which is what the relock sweep adds to the loop.

**Run.** The short wake run of `signoff sim signoff/gorelock.toml model --corner tt -j 1` at ecf8973 (cells of 6c1c4de), and copies of its decks at both ratios with stby held low in plain ngspice (99 and 70 s of CPU).
