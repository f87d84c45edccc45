# 88 Preset 690 ppm fast at the OTA's rest level

**Symptom.** At tt, ratio 20, the oscillator search chose DAC code 2347 for 5.000 GHz, and the whole core ran 686 ppm fast at that code in the preset check, against the 100 ppm of the preset_accuracy row.

**Cause.** The search fits the ring with vctrl held at vref by a source. In the core the OTA rests with vctrl 2.3 mV above vref (its own offset with the pump idle), and at a Kv of 1.32 GHz/V that is 3.0 MHz, about 5 LSB. The fit itself agreed with the core within 62 ppm once the rest level was added.

**Fix.** The loop bench moves the searched code by the OTA's rest level from the OTA fit (Kv times the rest, over K_dac) before it checks the preset. The preset check then gave 8 ppm at code 2341.

**Run.** `signoff sim signoff/dev-loopbench.toml loop --corner tt --at ratio=20`, before and after the change.
