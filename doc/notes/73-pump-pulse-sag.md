# 73 Pump up current sagging within a pulse

**Symptom.** In the OTA bench's pulse test at tt and trim 15, the up current fell from 21.4 uA to 17.7 uA within 100 ps, while the down current held 21 to 22 uA. The up pulse delivered 1.92 fC and the down pulse 2.18 fC.

**Cause.** Two effects added up. While only up is on, the down source still flows into the dummy node, which had only a self-biased inverter of 2 fins to hold it, and the node fell from 0.35 V to 0.16 V. That pulled the down cascode's drain low and, through its gate-drain capacitance, the shared NMOS gate line by 8 mV, which cut the replica current of the up mirror. Then, as out rose by 50 mV, psrc followed it through the on switch and lifted the PMOS gate line pd by 5 mV through the 32-fin cascode. In weak inversion 5 mV of gate drive is about 15 % of current.

**Fix.** pd is decoupled to vdd by 100 fF, and the park inverter has 4 fins and is switched off with the pump. The pulse test then gave 2.36 fC up and 2.38 fC down at tt, 2.10 and 2.11 fC at ss. Switching the park inverter off also saves its 1.9 uA at tt in standby, and the standby bench gave 14.9 uW for the whole core at tt against 16.3 uW before.

**Run.** benches/ota_resistor.sp through `signoff sim` at tt, with the pump's internal nodes written out by hand, for each step. The PFD bench at tt gave the same reset pulse (25.5 ps) and the same net charge around zero error before and after the change.
