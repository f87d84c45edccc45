# 182 vco bench at ff with high passives

**Symptom.** The vco bench at ff, 0.735 V and -40 C with res_scale and cap_scale at 1.15 (ff_rc_high) gave no figure. Its second transient (bands 4 to 7 at DAC zero) stopped at 5.23 ns, 26 ps after the change from band 5 to band 6, with "Timestep too small ... trouble with node xbias.gng". vco_post.py read on the data of the four transients refused every one of them, for example "band 1 DAC 0: 2 rising edges after settling, 3 needed".

**Cause.** Two things fail, and neither is a fault of the cells that these runs show.

The ring runs slower at this crossing than at any condition for which the segments of the bench were sized (ff at the bottom bands, ss and -40 C at the top). The higher resistor scale lowers the constant-gm currents, so the band reference reads 1.68 uA against 2.34 uA at ff, and the capacitors are 1.35 times those of ff. The segments then hold about one settled period. Read from the last period of each segment, which is not a settled figure, band 0 at DAC zero runs at about 0.94 GHz and band 7 at full scale at about 5.06 GHz, against 1.25 and 6.44 GHz at ff.

The stop is numerical. A scratch copy of the second transient stopped at the same time with the bench's 5.7 ps step, and ran through with a 5.0 ps step (53 s of CPU), with xbias.gng at 0.2622 V from 4 ns to 7 ns and iband unmoved.

**Fix.** None here, because the vco bench is not changed by this sweep. It needs segments sized for this crossing and a smaller step in its upper runs. The gain runs at this crossing take their codes from the vco run at ff and then from the measured frequencies (the block record, vco_kv section). The range rows at this crossing stay unjudged, but the settled gain runs bound both ends. Band 3 at code 1090 ran at 1.908 GHz, so the lowest frequency is under the 2.5 GHz limit. Band 7 at code 4032 ran at 5.031 GHz with vctrl at vref, so the highest frequency, at code 4095, is at least that, 0.6 % over the 5.0 GHz limit. That is the thinnest range margin of the sweep.

**Run.** `signoff sim benches/blocks.toml vco --corner ff_rc_high` (make blocks, build/blocks/vco_ff_rc_high), its four data files read with vco_post.py and by the last period of each segment, the two gain runs at ff_rc_high (build/blocks/vco_kv_ff_rc_high_first and vco_kv_ff_rc_high), and the second transient alone from that run deck in plain ngspice with 5.7 ps and 5.0 ps steps (build/cross-dev/vco_diag).
