# 17 Transistor loop run over 30 minutes a corner

**Symptom.** At tt the whole transistor core (765 devices with the kit cells) took about 12.8 s of CPU for each nanosecond at 5 GHz with a 2.5 ps largest step, so the planned closed run of 44 reference cycles (about 180 ns) plus the open-loop search would take about 47 minutes on one core. A largest step of 4 ps ended in "timestep too small" after 1 ns.

**Cause.** Every device is evaluated at every time point, and the ring is never quiet. The divider alone holds 294 devices, 38 % of the core.

**Fix.** The loop bench uses the specification's two-run scheme at every corner. The settling run keeps the transistor PFD, pump, OTA resistor, sampler, bias and the accumulator RTL, and replaces ring, ring bias, DAC, divider and buffer by an oscillator fitted at that corner by the same bench (frequency at the preset and DAC slope from its open-loop search of the transistor core, Kv from a transistor run of ring, ring bias, DAC and bias with vctrl stepped 25 mV either side of vref). It gives held_cycles, phase_error_ps, spur_dbc and dac_travel_lsb. The second run is ten reference cycles of the whole transistor loop started in lock with the feedback 20 ps late. It gives ten_count_ok (every cycle holds exactly N periods), ten_sign_ok (vctrl rises and the feedback edge moves earlier) and power_mw.

**Run.** Scratch runs of the loop search deck at tt, ratio 20, 8 ns, with largest steps of 1, 2.5 and 4 ps.
