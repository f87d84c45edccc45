# 62 DAC span compressed at ss

**Symptom.** At ss the DAC moved band 7 by only 24 % and band 0 by 30 %, against 38 % and 45 % at tt, with 32-fin inverters in the stage. The supply current rose by about 30 % for a 40 % rise of the sum current.

**Cause.** The inverters were weak for the head current, so vtop rose to within 80 mV of vdd and the heads ran in triode for most of each cycle. The ring current then followed the inverter strength and not the mirrored current, most of all at 125 C and 0.665 V.

**Fix.** The inverters have 96 fins and the latch 24. With the other sizes of note 60 the span is 1.25 to 1.41 at ss and 1.38 to 1.54 at tt. The present ring has 160-fin inverters and a 40-fin latch (note 90).

**Run.** Scratch stepped runs at ss and tt, band 0 and band 7 at DAC zero and full scale, with inverters of 16, 32, 64 and 96 fins.
