# 213 Restart after standby set by the DAC

**Symptom.** Without hold gates, pbias rises by 229 to 263 mV and nbias falls by 189 to 236 mV in 1 us of standby. The power-up bench, which releases stby after 1 us, found pbias back within 1 mV of its level 1.56 ns after wake at tt, 1.76 ns at ss and 0.74 ns at ff, and the ring current within 1 % after 1.72, 1.79 and 0.99 ns. The plan had the diodes rebuild both levels in about 0.3 ns. With the first base filter (1 MOhm and 2 pF), nbfilt also took a kick of 0.29 mV at wake at tt and stood 0.10 mV above its level before standby 30 ns later, which the base current follows until the filter settles, for microseconds.

**Cause.** Two effects. The integral DAC restarts slowly. At tt its output sources about 34 uA into the summing node for the first 0.3 ns after wake and reaches 97.7 % of its current only after 2 ns, which holds pbias high. The base mirror's gate charge also moves with its drain when Nbcut opens and closes. Part of the kick at the standby edge leaks away through Rbase during a standby, so the kick at wake is not cancelled, and the 56-fin mirror moves a 2 pF filter four times as far as the 14-fin mirror did.

**Fix.** The base filter is 250 kOhm and 8 pF, at the same 80 kHz corner, which quarters the kick and halves the noise of Rbase above the corner. A 0.8 fF capacitor (Ccomp) from stby to nbfilt returns the rest of the charge. After 1 us of standby, nbfilt stood +25 uV (tt), +14 uV (ss) and +43 uV (ff) from its level 30 ns after wake with 8 pF alone, and -0.3, -4.2 and +9.6 uV with Ccomp as well. With 1 fF the error was -6.4, -8.7 and +1.4 uV. The V2I was ruled out by a scratch copy at ff with its tails running through standby, which gave the same ring error.

The DAC's restart is left to its cell. In a scratch copy of the tt deck with the DAC's en held high through standby, pbias came within 1 mV of its level 0.25 ns after wake and stayed within it from 0.76 ns, and the ring current was within 1 % from 0.78 ns, so the ring bias alone restarts within the plan. With the cells of a018baf the ring current 30 ns after wake is -153 ppm (tt), -321 ppm (ss) and +603 ppm (ff) from its level before standby, from the DAC's source gate and from slower nodes that were not split further. The model bench's wake run from the standby operating point gave +18,194 ppm 5 ns after wake at ff, ratio 20, on the cells of 6c1c4de, which the base filter's kick does not explain.

**Run.** `signoff sim -j 1 build/h1/powerup.toml powerup --corner tt`, `--corner ss` and `--corner ff` with the bench of b05e52e and the cells of 6c1c4de and a018baf, the tt run with the cells of 5c208af for the 2 pF filter, scratch copies of the tt and ff decks that start from the operating point, hold standby for 1 us and save the DAC's output current (at tt also with the DAC's en held high, at ff also with the V2I running through standby), and `signoff sim -j 1 signoff/gorelock.toml model --corner ff --out build/h1/model_ff` on the cells of 6c1c4de.
