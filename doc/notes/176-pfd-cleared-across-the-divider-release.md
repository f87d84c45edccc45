# 176 PFD cleared across the divider release

**Symptom.** On the whole transistor core at tt, ratio 20, the first feedback edge after a divider release came 0.2 ns before the next reference edge, but the PFD still held the up state that the release edge had set. It then paired every fb edge with the reference edge before it and pumped up for 3.8 ns a cycle (design note "Closure order on the transistor core").

**Cause.** The PFD had no input that could hold it idle. The release edge is an ordinary rising ref edge to the reference flop, and with the pump still off nothing cleared the up state before the first fb edge.

**Fix.** The PFD has an active-high clear (port clr), and pll_core connects it to div_rst. The last reset inverter is a NAND of rstd and the inverted clear, with a minimum PMOS on the clear and the NMOS stack at 3 fins (rstd) over 6 fins (clear) in place of the former 2-fin NMOS. While div_rst is high both flops are held reset. div_rst falls a clock-to-output delay after the release edge, with ref already high, so the reference flop sees no edge until the next one and the first fb edge sets dn. The behavioural PFD has no clear, so the swap run of the PFD ties clr low, as do the PFD, offset and noise benches.

**Run.** PFD bench `signoff sim benches/blocks.toml pfd --corner C --out build/pfd_after_C` at tt, ss and ff on the tree of commit 9fd71f9, and the same on a copy of 6426c21 for the former cell. Closure bench of design note "Closure order on the transistor core", unchanged, under `signoff sim CONFIG closure --corner tt --at ratio=R -j 1` with `--orders release_first`, on the tree of 9fd71f9. Both are schematic runs, the closure bench on the whole transistor core.

With clr low the PFD bench figures moved as in the following table (before / after). The reset pulse and every up and dn width grew by 1.0 to 1.5 ps, and the net up time at each skew moved by at most 0.14 ps, so the dead-zone margin and the up/dn delay match are kept. The widths wup1 to wdn5 are the up and dn pulses of the five skews from -10 ps to +10 ps, printed in seconds and given here in ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_pulse_ps | 25.526 / 26.731 | 34.183 / 35.689 | 19.698 / 20.729 |
| upnet_m10_ps | -11.863 / -11.773 | -12.581 / -12.466 | -11.552 / -11.469 |
| upnet_m2_ps | -3.482 / -3.461 | -4.078 / -4.053 | -3.247 / -3.226 |
| upnet_0_ps | -1.027 / -1.048 | -1.659 / -1.671 | -0.764 / -0.784 |
| upnet_p2_ps | 1.481 / 1.430 | 0.865 / 0.816 | 1.727 / 1.665 |
| upnet_p10_ps | 10.175 / 10.057 | 9.980 / 9.845 | 10.234 / 10.120 |
| qnet_m10_fc | -0.1632 / -0.1621 | -0.1367 / -0.1356 | -0.2099 / -0.2082 |
| qnet_m2_fc | -0.0212 / -0.0210 | -0.0070 / -0.0073 | -0.0633 / -0.0623 |
| qnet_0_fc | 0.0100 / 0.0092 | 0.0250 / 0.0241 | -0.0323 / -0.0338 |
| qnet_p2_fc | 0.0370 / 0.0358 | 0.0536 / 0.0522 | -0.0059 / -0.0081 |
| qnet_p10_fc | 0.1385 / 0.1362 | 0.1522 / 0.1494 | 0.0949 / 0.0931 |
| wup1_ps | 23.95 / 25.16 | 31.80 / 33.34 | 18.60 / 19.63 |
| wup2_ps | 24.11 / 25.32 | 32.38 / 33.89 | 18.54 / 19.57 |
| wup3_ps | 25.01 / 26.21 | 33.35 / 34.85 | 19.32 / 20.34 |
| wup4_ps | 26.61 / 27.78 | 34.84 / 36.32 | 21.04 / 22.04 |
| wup5_ps | 34.90 / 36.01 | 42.92 / 44.33 | 29.40 / 30.34 |
| wdn1_ps | 35.81 / 36.94 | 44.39 / 45.81 | 30.15 / 31.10 |
| wdn2_ps | 27.59 / 28.78 | 36.45 / 37.95 | 21.78 / 22.79 |
| wdn3_ps | 26.04 / 27.25 | 35.01 / 36.52 | 20.08 / 21.12 |
| wdn4_ps | 25.13 / 26.35 | 33.98 / 35.51 | 19.32 / 20.37 |
| wdn5_ps | 24.72 / 25.95 | 32.94 / 34.48 | 19.17 / 20.22 |

The former cell reproduced the figures of the block sweep exactly. The q1 to q5 figures are the qnet figures in coulombs.

The closure bench gave the pulses in the following table, in each reference cycle from the release edge (cycle 0), with the pump enabled a cycle after the release. Widths are those with the pump on, and vctrl - vref is taken at the end of each cycle.

| Ratio | First fb edge after the release (ns) | Cycle 1 up / dn (ps) | Cycle 2 up / dn (ps) | Cycle 3 up / dn (ps) | vctrl - vref after cycles 0 to 3 (mV) |
|---|---:|---|---|---|---|
| 20 | 3.8103 | 18.0 / 189.9 | 25.1 / 185.9 | 25.0 / 59.2 | -2.6, -65.4, -53.8, -50.5 |
| 10 | 4.0583 | 64.1 / 26.9 | 70.6 / 26.6 | 57.2 / 26.5 | +2.3, +1.5, +3.3, +10.6 |

At ratio 20 the first fb edge now set dn for 171.7 ps in cycle 0 while the pump was still off, and from then on the PFD saw fb early by 0.19 ns, which is the phase the release leaves at that ratio. The proportional path pulled vctrl 65 mV below vref and the phase lead shrank to 59 ps in cycle 3. The former cell pumped up for 3809.7 and 3536.0 ps and took vctrl 148 and 276 mV above vref. At ratio 10 the first fb edge comes after the next reference edge, and the pulses stayed within 5 ps of the former 69.0 and 70.4 ps. The runs took 285.4 and 262.8 CPU-s.

The offset bench (`signoff sim signoff/gorelock.toml offset --corner tt -j 1`, schematic, tree of 9fd71f9) gave the figures of the following table against those of the datasheet's section "Static phase error under mismatch" (before / after, negative means fb leads). The five new transistors draw offsets of their own and shift the draws of every later device of the seed, which accounts for the small rise. The two runs took 267.5 CPU-s.

| Wire load | Figure (ps) | Mean (ps) | Sigma (ps) | Worst seed (ps) | Nominal (ps) |
|---|---|---|---|---|---|
| 0.15 fF | 2.68 / 2.814 | -0.60 / -0.623 | 0.70 / 0.730 | -2.16 / -2.246 (18) | -0.29 / -0.290 |
| 0.3 fF | 3.20 / 3.341 | -0.91 / -0.984 | 0.77 / 0.785 | -2.41 / -2.773 (18) | -0.70 / -0.696 |

The loop bench's settling run at tt, ratio 20 (`python3 benches/loop.py --settling-only` as the one bench of a development configuration with the loop bench's cells, `signoff sim CONFIG settling --corner tt --at ratio=20 -j 1`, schematic with fitted oscillator, tree of 9fd71f9) gave the figures of the following table against those of design note "Loop bench CPU after the edge windows and short later checks". Its divider is released while the reference is low, so the clear changes nothing there. The run took 596.7 CPU-s.

| Figure | Before | After |
|---|---|---|
| preset_final_code | 2602 | 2602 |
| held_cycles | 26 | 26 |
| settling_cycles | 33 | 33 |
| settled_skew_ps | -2.41 | -2.40 |
| settling_drift_ps | 0.63 | 0.61 |
| settling_swing_ps | 3.22 | 3.27 |
| model_error_pct | 5.16 | 5.28 |
| fit_drift_ps | 0.01 | 0.01 |
| dac_final_code | 2601 | 2601 |


**Crossings.** The PFD bench was run again with the clear at the four crossings and at the three corners (`python3 benches/blocks.py --bench pfd`, at f8e8d4c, schematic, build/blocks/pfd_*). The record doc/results/blocks.md keeps the runs of the cell before the clear, and the following table compares them (before / after). The bench has no row of its own, and every run finished.

| Condition | reset_pulse_ps | upnet_0_ps |
|---|---|---|
| tt | 25.53 / 26.73 | -1.027 / -1.048 |
| ss | 34.18 / 35.69 | -1.659 / -1.671 |
| ff | 19.70 / 20.73 | -0.764 / -0.784 |
| ss, 0.665 V, -40 C | 29.29 / 30.57 | -0.542 / -0.558 |
| ff, 0.665 V, 125 C | 24.89 / 26.15 | -1.607 / -1.624 |
| ss, passives 0.85 | 34.16 / 35.67 | -1.695 / -1.706 |
| ff, passives 1.15 | 19.70 / 20.73 | -0.760 / -0.780 |
