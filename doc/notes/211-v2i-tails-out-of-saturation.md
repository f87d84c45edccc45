# 211 V2I tails out of saturation at ss and -40 C

**Symptom.** At ss, 0.665 V and -40 C the tails of the vctrl pair ran at 49 mV of drain against 105 mV of vdssat and carried 1.47 uA where a saturated tail gives 1.97 uA. The gain of the pair fell to 5.8 uS at vctrl = vref - 100 mV against 21.1 uS at rest, and its mean over vref - 100 mV to vref was 16.4 uS. The oscillator gain at that crossing was 14 % higher stepping down than stepping up at 2.5 GHz.

**Cause.** The inputs are LVT devices at the constant-gm density, which need about 0.3 V of gate drive at ss and -40 C. With their gates at vref (vdd/2) there is no room left for the tail under them. The same pair ran its tails below vdssat at ss and 125 C as well (80 mV against 168 mV), which lifted its gain there by about 15 % over tt.

**Fix.** Matched PMOS followers (SLVT, 16 fins, 4 uA from a mirror of the V2I reference) lift both inputs by about 0.19 V, as in the OTA resistor. The inputs stay LVT at the constant-gm density, so the gain still follows 1/R1. The followers pass about 0.92 of vctrl, so Rdegen is 1.5 R1 / 4 (18 kOhm) and not 1.75 R1 / 4. The followers and their mirror draw 10 uA, and their sources are switched off in standby with the tails. SLVT inputs without followers left the tails at vdssat (105 mV against 105 mV), and SLVT inputs behind the followers starved the follower sources above vref + 60 mV.

The next table gives the pair's gain at rest times R1 (48 kOhm times the resistor scale), per unit of the old cell (the new cell divided by four), and the tail drain against vdssat.

| Condition | Gain x R1, before | Gain x R1, after | Tail drain / vdssat, after (mV) |
|---|---|---|---|
| tt, 0.7 V, 25 C | 0.93 | 0.89 | 228 / 121 |
| ss, 0.665 V, 125 C | 1.07 | 0.89 | 171 / 168 |
| ff, 0.735 V, -40 C | 0.88 | 0.91 | 272 / 90 |
| ss, 0.665 V, -40 C | 1.01 | 0.87 | 225 / 105 |
| ff, 0.665 V, 125 C | 0.97 | 0.91 | 186 / 145 |
| ss, passives 0.85 | 1.08 | 0.87 | |

At ss, 0.665 V and -40 C the gain after the change is 72.1 uS at rest, 72.0 at vref - 60 mV, 66.0 at vref + 60 mV and 71.7 uS mean over vref - 100 mV to vref. At ss and 125 C the tails have the least room, 3 mV above vdssat. The vco_kv bench gives the oscillator gain at plus and minus 60 mV about vref at the four crossings in the following table, at the bands and codes that the vco runs of the block record gave for 2.5 and 5.0 GHz (before in parentheses, from that record).

| Crossing | Band, code | Frequency (GHz) | Kv (GHz/V) | Kv down / up (GHz/V) |
|---|---|---|---|---|
| ss, 0.665 V, -40 C | 3, 1736 | 2.517 | 1.123 (1.216) | 1.146 / 1.100 (1.299 / 1.134) |
| ss, 0.665 V, -40 C | 7, 1702 | 5.043 | 1.974 (2.098) | 2.012 / 1.937 (2.216 / 1.981) |
| ff, 0.665 V, 125 C | 0, 2805 | 2.512 | 0.851 (0.941) | 0.872 / 0.831 (1.010 / 0.872) |
| ff, 0.665 V, 125 C | 5, 2422 | 5.032 | 1.684 (1.854) | 1.719 / 1.649 (1.983 / 1.725) |
| ss, passives 0.85 | 0, 632 | 2.515 | 0.973 (1.164) | 1.013 / 0.934 (1.214 / 1.115) |
| ss, passives 0.85 | 4, 2563 | 5.057 | 1.267 (1.509) | 1.334 / 1.199 (1.569 / 1.450) |
| ff, passives 1.15 | 4, 2277 | 2.477 | 1.153 (1.133) | 1.164 / 1.143 (1.163 / 1.104) |
| ff, passives 1.15 | 7, 4032 | 5.023 | 1.742 (1.695) | 1.756 / 1.728 (1.732 / 1.658) |

Down and up are the gains over vref - 60 mV to vref and vref to vref + 60 mV. The asymmetry at ss, 0.665 V and -40 C fell from 14 % to 4 % at 2.5 GHz. At ss with the passives at 0.85 the gain is 16 % lower than before, because the old pair's gain rose at ss and 125 C against 1/R1, while the loop resistor follows R1. The bandwidth follows Kv times the loop resistor, and the pair's gain times R1 now stays within about 3 % over the conditions of the gain table, so that product moves only with the ring.

**Run.** Scratch operating point and dc sweeps of vctrl (bias, ring bias, the DAC at code 2048 and four stages held as the load) at each condition, on the old cell and on the new one, and `signoff sim -j 1 benches/blocks.toml vco_kv` at each crossing with the band and code settings of the block record, at 5c208af (build/h1/kv_*).
