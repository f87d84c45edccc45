# 222 Wake current ringing under trap

**Symptom.** The first wake runs of the DAC bench gave a DAC current that alternated between 38.8 and 22.1 uA on every time step from the wake to the end of the run at tt, code 2048, around a mean of 30.4 uA.

**Cause.** The output current is read through a 0 V source into the ring bias summing node, and trapezoidal integration rings on such a current after the steep edges of the wake. The window means still matched to a few ppm because each window held an even number of points, which cannot be relied on.

**Fix.** The wake decks use gear integration. The same runs then gave a smooth current, and the errors 5 ns after wake moved by under 3 ppm.

**Run.** The wake run of the DAC bench at tt on scratch copies of the cell, with trap and with gear.
