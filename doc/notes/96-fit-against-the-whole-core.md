# 96 Oscillator fit against the whole core

**Symptom.** At ff, ratio 20, on the first loop's ring and DAC, the oscillator search put 5.000 GHz at code 2285 in band 5 with K_dac of 922 kHz an LSB, and the whole core ran 3353 ppm fast at code 2279 (the code moved 6 LSB for the OTA's rest level). At tt on the merged ring and nested thermometer DAC, the search put 5.000 GHz at code 2504 with K_dac of 259 kHz an LSB, and the whole core ran 488 ppm fast at code 2485.

**Cause.** The ff error is the fit's line, not the core. The search measured code 2333 in its first segment (5.0447 GHz) and took K_dac from a step to code 2589 in the same run. It then extrapolated 48 codes below the measured one with that slope. The ring alone at fixed codes gave 5.0114 GHz at 2279, 5.0264 GHz at 2303, 5.0266 GHz at 2304 and 5.0447 GHz at 2333, so the slope below 2333 was 617 kHz an LSB against 921 kHz from 2333 to 2589. The ring's frequency curved upward with the first DAC's code, and a slope taken above the target does not hold below it. The core at 2279, less Kv times its 2.25 mV of vctrl over vref, ran at 5.0116 GHz, within 40 ppm of the ring alone at that code.

At tt the error comes from the stand-in loads and the blocks the search leaves out. The table gives the ring alone at code 2485 (window 0.6 to 2.5 ns, settled by the fitted time constant) as each part of the core is added.

| Run at code 2485, tt | Frequency (GHz) | Step (ppm) |
|---|---|---|
| fit's line | 4.99502 | |
| ring, ring bias, DAC and bias with the stand-in loads, vctrl at vref | 4.99460 | -84 |
| as above, vctrl 2.283 mV over vref (the OTA's rest) | 4.99953 | +987 (Kv 2.16 GHz/V, as fitted) |
| divider (held in reset) and output buffer with 20 fF in place of the stand-in loads | 5.00161 | +416 |
| whole core, preset check | 5.00244 | +166 |

The stand-in loads load the ring more than the divider and buffer do, and the last 166 ppm come from the running divider, the pump and OTA on the shared bias and the shunted start point together. They were not separated further.

**Fix.** The loop bench no longer takes the fitted code as the preset. It checks the code on the whole core and moves it by the error it sees, with the fit's K_dac after the first check and the slope of the last two checks after that, until a check lands within 50 ppm or three have run (preset_search in benches/loop.py). The closest check is the preset, and the first check's error is printed as first_check_error_ppm. This follows the logic, whose counted DAC search runs on the core itself. A second check costs about 130 s of CPU at tt. The fit would need the divider and buffer as its loads, and codes on both sides of the target, to land within the preset row on its own.

**Run.** The ring-alone deck of the ff search (build/loop_ff_20) at fixed codes 2279, 2303, 2304 and 2333 to 4 ns, and the same deck with the code step of the search run to 22 ns. At tt, the search deck of build/loop_tt_20 at code 2485 with vctrl held at vref through R and C, with vctrl at vref + 2.283 mV from a source, and with the divider and output buffer in place of the stand-in loads. The preset checks are those of `signoff sim signoff/dev-loopbench.toml loop --corner ff --at ratio=20` and `--corner tt --at ratio=20`.
