# 135 Ring bias noise over its jitter share

**Symptom.** The model bench's jitter estimate at ss gave 5.63 ps rms (1 to 125 MHz at 5 GHz, ratio 20, trim 12), which misses the 5 ps row and the 4 ps stretch row. Each source is compared with its share of the Gorelock architecture, section 5, in the following table.

| Source | Estimate (ps) | Share (ps) |
|---|---|---|
| ring | 1.40 | 2.5 |
| ring bias and DAC | 5.23 | 2.0 |
| pump and OTA resistor | 1.51 | 1.5 |
| limit cycle | 0.22 | 1.0 |
| divider, PFD and sampler | 0.06 | 0.5 |
| reference | 0.14 | 0.5 |
| total | 5.63 | 3.7 |

The ring bias and DAC part is spread over the band (2.2 ps from 1 to 5 MHz, 3.5 ps from 5 to 20 MHz and 3.2 ps from 20 to 125 MHz). Without it the total would be 2.1 ps.

**Cause.** pbias carries about 10 nV/sqrt(Hz) from 1 to 100 MHz. At 10 MHz the largest parts are the summing diode Npsum (6.0 nV/sqrt(Hz)), the base mirror Nbmirror (5.1), the hold pass gates Nholdpp (3.8) and Nholdpn (2.2) and Nmirout (1.7). At 1 MHz Rbase adds 6.9 nV/sqrt(Hz) through its 80 kHz filter. vctrl moves pbias by only -0.050 V/V and nbias by 0.039 V/V, so this noise amounts to about 200 nV/sqrt(Hz) at vctrl, three times the OTA resistor's 62 nV/sqrt(Hz). The pass gates carry no current but still put the thermal noise of their channels in series with the hold capacitors.

**Fix.** None yet, because the cure belongs in ring_bias.sp. Larger hold capacitors on pbias and nbias do not help enough. In scratch copies of the ss netlist the part fell from 5.23 ps (100 fF) to 5.03 ps (400 fF) and 4.56 ps (1 pF), while the lag of vctrl to pbias at the 12.8 MHz crossover grew from 3.0 to 8.4 and 18.9 deg (nbias 4.2, 12.3 and 27.7 deg). To reach its 2.0 ps share, the current noise at the summing node must fall by about 2.6 against the sum current. This points to a summing diode and base mirror at a lower gm/Id, and to pass gates whose channel noise is filtered or bypassed while the ring runs. Note that the loop model does not include the 3 to 4 deg of lag that the nominal bias path already adds at the crossover.

**Run.** `signoff sim -j 1 signoff/dev-noise.toml model --corner ss --out build/model_ss2` (jitter.json in the ss run folder). The device breakdown comes from the bias noise deck of that run with one summary point a decade, and the hold capacitor cases from copies of that deck on edited copies of the netlist.
