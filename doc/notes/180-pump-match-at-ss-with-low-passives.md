# 180 Pump match missed at ss with low passives

**Symptom.** The pump bench at ss, 0.665 V and 125 C with res_scale and cap_scale at 0.85 (ss_rc_low) missed pump_match with 7.88 % at trim 15 against the limit of 5 %. Trim 8 gave 4.56 % and trim 0 gave 1.59 %. At ss with its own scales (1.15) the worst was 4.53 %, and at ff with 1.15 (ff_rc_high) 0.44 %.

**Cause.** The constant-gm reference sets its current through R1, so the lower resistor scale raises every bias current. The pump reference read 1.283 uA against 0.902 uA at ss, and the trim 15 current 27.5 uA against 19.6 uA. The up source then runs out of headroom at the top of the vctrl range. At trim 15 the up current falls from 27.8 uA at vdd/2 - 0.1 V to 25.8 uA at vdd/2 + 0.1 V (0.4325 V, 0.23 V below the supply), while the down current stays within 0.6 uA, so the worst mismatch is at the top end. At trim 8 the same end gives 19.0 uA up against 19.9 uA down.

**Fix.** None in this sweep, which does not change the cells. The miss is recorded in the block record. The loop's trim law sets a lower trim when the bias currents are high, because the DAC gain rises with them, but no loop or model run was made at this condition, so the trim that the loop would choose there is not known. Options are a pump up source with more headroom, or a bias that holds its current against the resistor scale.

**Run.** `signoff sim benches/blocks.toml pump --corner ss_rc_low` and `--corner ff_rc_high` (make blocks, build/blocks/pump_ss_rc_low and pump_ff_rc_high), and the up and down sweeps of that run read at five vctrl points.
