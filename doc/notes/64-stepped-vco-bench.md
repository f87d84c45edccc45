# 64 Stepped vco bench

**Symptom.** One transient for all sixteen band edges failed in three ways. At tt a 4 ps step stopped with "timestep too small" at a band edge (trouble with node vctrl#branch). At ss the band2 line crossed vdd/2 about 50 ps after band1 and band0, so a short code 0 was read as a second band 0 segment. At every corner the first full period after a band load was switched in was up to 3 % fast.

**Cause.** vctrl was an ideal source on the gate of the vctrl pair. band2 drives the gates of the fast head and tail switches of four stages, about 270 fins, from an INVx1. A load switched in starts from its pulled-down level and takes charge from the output for a period.

**Fix.** vctrl is held through the loop resistor (43 kOhm) and the 40 fF ripple capacitor, band2 is driven by an INVx2, and vco_post.py merges control edges within 150 ps. After a change of band1 or band0 it drops the first rising edge, or the first two where a load is switched in, and it refuses any window whose period moves by more than 0.3 %. With a 4 ps step the bench takes about 125 to 130 s of CPU at tt, ss and ff, and the fastest band edge moves by 0.2 % against a 3 ps step.

**Run.** benches/vco.sp at tt, ss, ff and both crossings, and the same deck with 3 ps and 4 ps steps and with method=gear at ff (gear lowered the fastest band by 2.6 %).
