# 60 Band plan short at the crossings

**Symptom.** With the integral DAC cut to 16 uA full scale, the first ring kept its linear band loads and a 40 uA base current. The vco bench then gave a tt overlap of 44 % but only 23 % at ss, band 0 at DAC zero ran at 2.38 GHz at ff, 0.665 V and 125 C, and band 7 at full scale reached 4.57 GHz at ss, 0.665 V and -40 C. Between the two crossings the ring moved by a factor of 2.0 at band 0 and 1.8 at band 7.

**Cause.** Three spreads add at the crossings. The capacitor scale moves the loads by 15 %, the compensated reference moves the base current from -12 % (ss, -40 C) to +15 % (ff, 125 C), and at a fixed current the ring runs about 28 % faster at 125 C than at -40 C. Covering that spread needs about 4.8 times between band 0 at DAC zero and band 7 at full scale at tt. The DAC spans only 1.4 to 1.55 times its band, so the bands must step by about 1.19 each. Linear load steps cannot do that, because with loads alone the top step is 1 + (ratio - 1)/7, which is 1.33 here and leaves no overlap at ss.

**Fix.** band2 now switches the fast head and tail (2.6 times the current) and band1 and band0 switch loads of 7.7 fF and 15.4 fF, so the steps run from 1.16 to 1.30 at tt. The fixed load is 14 fF, the inverters have 96 fins and the head mirror ratios are 3.2 and 8.3. NMOS capacitors in place of the load capacitors cut the spread over the five conditions to 1.56 at band 0 and 1.32 at band 7, but they made the operating point fail at -40 C for some codes (note 61), so the loads stay capacitors. This ring was replaced by one with inverter-gate loads and a 28 uA base current, described in note 90.

**Run.** Scratch stepped runs of ring, ring bias, DAC and bias at tt, ss, ff and both crossings, band 0 and band 7 at DAC zero and full scale, then benches/vco.sp at the five conditions.
