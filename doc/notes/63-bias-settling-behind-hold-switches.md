# 63 Ring bias settles slowly behind the hold switches

**Symptom.** After a 25 mV step of vctrl the ring frequency settled with a time constant of about 0.45 ns at tt, and after a step down of the sum current the settling took over 2 ns. The first Kv run, which stepped the DAC and then vctrl 0.9 ns apart, gave halves of a 50 mV step that differed by a factor of 1.6.

**Cause.** pbias and nbias reach the stage gates through the standby pass gates, which had 4 fins, and each carries a 100 fF hold capacitor and the gates of four stages. A falling sum current also lowers the gm of the summing diode.

**Fix.** The pass gates have 16 fins. The benches order their steps so that the sum current rises wherever they can, allow 2 ns after a step up and 4 ns after a step down, and refuse any window that has not settled.

**Run.** Scratch stepped runs at tt with vctrl at vref -25, 0 and +25 mV and DAC 1792 and 2304 in bands 2 and 6, before and after the change.
