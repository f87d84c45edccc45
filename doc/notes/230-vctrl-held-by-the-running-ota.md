# 230 vctrl drifts in standby

**Symptom.** With stby high, awake low and cp_en low, vctrl had no driver. At ss (0.665 V, 125 C) about 23 nA of leakage reached its 167 fF, 19.8 nA from the disabled OTA's output device Nld2 and 5.9 nA from the pump's Nupo, so vctrl rose by about 140 mV/us. At tt it rose by 4.7 mV/us, which moves the ring by about 1,800 ppm after 1 us at ratio 20 (Kv/N of about 95 MHz/V). After wake the error decayed with the OTA's R C of about 8.4 ns. The wake bench did not show it, because its core held vctrl with a 43 kOhm resistor and 40 fF in place of the OTA resistor. At the standby operating point (band 6, code 2632), vctrl settled at 0.609 V against a vref of 0.350 V at tt, and at 0.622 V against 0.333 V at ss.

**Cause.** The OTA resistor's enable came from awake, so standby turned off the only block that holds vctrl, while the pump's and OTA's output devices still leak into it.

**Fix.** The OTA resistor's enable is tied to vdd in pll_core, so it runs in standby and holds vctrl at vref through R as it does in lock. At the standby operating point vctrl then sits 2.28 mV above vref at tt and 2.86 mV at ss, the OTA's own offset, which is also there in lock. A switch from vctrl to vref was not chosen, because vref is a 200 kOhm divider, and the same 23 nA through the switch would move vref by about 4.6 mV at ss, while the switch would add its own charge at wake. The running OTA draws 12.0 uA at tt (8.4 uW) and 14.2 uA at ss, and the standby bench reads 28.0 uW at tt with it (row standby_power, at most 50, design note "Stopped ring draws crowbar current in its loads"). The OTA cell is unchanged, and its en port stays for the block benches.

The wake runs of the model bench now carry the OTA resistor and the pump as they are in pll_core (design note "Wake runs on the OTA resistor and pump").

**Run.** Scratch `op` decks of bias, pump, OTA resistor, ring bias, DAC and ring in standby at tt and ss, with the cells of 9fd71f9, the OTA's enable from awake on that ring stage and from vdd on the ring stage of 9018e17 (load supply cut in standby). The same deck did not converge at ff and -40 C (see the wake runs' start point).
