# 90 Ring loads and base current for the smaller DAC

**Symptom.** The ring of note 60 (capacitor loads, 40 uA base current, DAC full scale 16 uA) left a gap between bands 2 and 3 at tt. The vco bench gave 1.37 to 6.67 GHz with an overlap of -15 %, because band 2 reached only 2.505 GHz and band 3 started at 2.562 GHz. At ss, 0.665 V and -40 C the same ring gave no figures, since its band 4 window at full scale held only two rising edges.

**Cause.** With the DAC at 40 % of the base current, full scale moved a band by 1.24 to 1.28 at tt, while the steps between band bottoms ran from 1.16 to 1.30. The load steps cannot be made smaller without also shrinking the range, so the DAC share had to grow. The capacitor loads also follow the capacitor scale, which adds 15 % in each direction at ss and ff on top of the temperature and current spread of note 60. That spread was measured with the scales held at 1 (note 91), so the capacitor loads would have done worse at the crossings than note 60 reports.

**Fix.** The base current is 28 uA (Nbmirror 14 fins), so the 16 uA DAC full scale is 57 % of it and a band spans 1.35 to 1.44 at tt. The fixed and band loads are RVT inverter inputs (l = 100 nm, about 10 fF fixed and 7.7 fF a unit), whose capacitance does not move with the capacitor scale. The stage inverters have 160 fins and the latch 40, to keep the heads in saturation over the larger DAC swing, and the head mirror ratios are 4.6 and 5.6 against the smaller sum diode. The vctrl pair is 5 fins with Rdegen 84 kOhm to keep Kv/N near 100 MHz/V at the lower sum current. The steps between band bottoms now run from 1.15 to 1.22 at tt.

The vco bench with the scales of each corner gives the following.

| Condition            | Range (GHz)  | Overlap (%) |
|----------------------|--------------|-------------|
| tt, 0.7 V, 25 C      | 1.46 to 6.43 | 44.6        |
| ss, 0.665 V, 125 C   | 1.89 to 6.48 | 44.4        |
| ff, 0.735 V, -40 C   | 1.25 to 6.44 | 36.8        |
| ss, 0.665 V, -40 C   | 1.36 to 5.94 | 18.9        |
| ff, 0.665 V, 125 C   | 2.03 to 7.43 | 29.9        |
| ff, 0.735 V, 125 C   | 1.92 to 7.35 | 23.5        |

**Run.** benches/vco.sp through `signoff sim` on the ring of note 60 at tt and at ss, 0.665 V and -40 C, then on this ring at the six conditions of the table, two transients a run.
