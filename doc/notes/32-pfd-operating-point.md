# 32 PFD bench without an operating point

**Symptom.** The first PFD bench at tt aborted before the transient started. Dynamic and true gmin stepping and source stepping all failed, and ngspice reported "Timestep too small; initial timepoint".

**Cause.** The detector's flops are dynamic. While the clock is low the y node of each flop is held only by its keeper and the reset loop is closed through both flops, so the DC problem has several solutions and the solver cannot pick one.

**Fix.** The bench sets `.ic` on xr, yr, xf and yf of every detector at vdd, which is the idle state with both outputs low. That was enough at tt and ss, but at ff the operating point still failed in the same way, so the transient now starts with `uic` from those initial conditions. The measures are taken on the second reference edge, so the start-up cycle does not enter them. The cell was not changed.

**Run.** PFD bench, by hand with ngspice at tt, and at ff for the `uic` change.
