# 34 Net up charge at zero phase error

**Symptom.** With a charge counter added to the PFD bench, the detector and pump at tt delivered a net 0.063 fC into vctrl per reference cycle at zero phase error. The slope was about 0.014 fC/ps, so the charge balanced near -4 ps, although the PFD's own up and down pulses differed by only 1 ps.

**Cause.** The down steering switch was LVT with its source near 0.33 V, so it conducted only once dn rose above about 0.57 V, and it stopped early on the falling edge. The SLVT up switch was on for a larger part of its pulse, so the up charge won.

**Fix.** Both down switches were made SLVT, and all four steering switches were set to 12 fins, which also balances the PFD's up and down loads. The net charge at zero phase error fell to 0.018 fC, and balance moved to about -1.2 ps.

**Run.** PFD bench by hand with ngspice at tt, before and after the change.
