# 213 Restart after standby set by the DAC

**Symptom.** Without hold gates, pbias rises by 229 to 263 mV and nbias falls by 189 to 236 mV in 1 us of standby. The power-up bench, which releases stby after 1 us, found pbias back within 1 mV of its level 1.56 ns after wake at tt, 1.76 ns at ss and 0.74 ns at ff, and the ring current within 1 % after 1.72, 1.79 and 0.99 ns. The plan had the diodes rebuild both levels in about 0.3 ns. With the first base filter (1 MOhm and 2 pF), nbfilt also took a kick of 0.29 mV at wake at tt and stood 0.10 mV above its level before standby 30 ns later, which the base current follows until the filter settles, for microseconds.

**Cause.** Two effects. The integral DAC restarts slowly. At tt its output sources about 34 uA into the summing node for the first 0.3 ns after wake and reaches 97.7 % of its current only after 2 ns, which holds pbias high. The base mirror's gate charge also moves with its drain when Nbcut opens and closes. Part of the kick at the standby edge leaks away through Rbase during a standby, so the kick at wake is not cancelled, and the 56-fin mirror moves a 2 pF filter four times as far as the 14-fin mirror did.

**Fix.** The base filter is 250 kOhm and 8 pF, at the same 80 kHz corner. The kick on nbfilt at wake fell to 71 uV at tt (25 uV net after 1 us of standby), and the noise of Rbase above the corner halves. The DAC's restart is left to its cell. In a scratch copy of the tt deck with the DAC's en held high through standby, pbias came within 1 mV of its level 0.25 ns after wake and stayed within it from 0.76 ns, and the ring current was within 1 % from 0.78 ns, so the ring bias alone restarts within the plan.

The kick is smaller but not gone. In a scratch copy of the ff deck (1 us of standby), nbfilt stood 43 uV above its level 30 ns after wake, the DAC's current 1,600 ppm high and the ring current 920 ppm high, and both filters take microseconds to remove it. The same copy with the V2I running through standby gave the same error, so the V2I restart plays no part. A charge compensation of nbfilt at the standby edges, as in the DAC, was not tried. The model bench's wake run from the standby operating point gave +18,194 ppm 5 ns after wake at ff, ratio 20, which this kick does not explain and which was not split further.

**Run.** `signoff sim -j 1 build/h1/powerup.toml powerup --corner tt`, `--corner ss` and `--corner ff` with the bench of b05e52e and the cells of 6c1c4de, the tt run with the cells of 5c208af for the 2 pF filter, scratch copies of the tt and ff decks that start from the operating point, hold standby for 1 us and save the DAC's output current (at tt also with the DAC's en held high, at ff also with the V2I running through standby), and `signoff sim -j 1 signoff/gorelock.toml model --corner ff --out build/h1/model_ff` on the cells of 6c1c4de.
