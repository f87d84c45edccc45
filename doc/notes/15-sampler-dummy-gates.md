# 15 Sampler dummy gates stopped the core's operating point

**Symptom.** The open-loop search deck of the loop bench, on the whole analog core at tt, found no operating point even from nodesets taken from the same deck. The log showed singular matrix warnings at the internal drain and thermal nodes of the sampler's two dummy devices (Ndm1, Ndm2), then gmin and source stepping failed.

**Cause.** The dummies carried the fb gate load with drain, source and bulk shorted to a rail. On their own they solve, but inside the core their internal nodes have no conductance of their own once the first Newton step misses, and gmin stepping then drops every nodeset.

**Fix.** The dummies are replaced by a capacitor of the same load (0.85 fF, the AC gate capacitance of 8 NMOS and 8 PMOS fins at mid-swing, tt). With it the same deck converges from its nodesets in one Newton solve.

**Run.** Loop bench scratch runs at tt, ratio 20, plain ngspice through benches/loop.py, with and without the dummies.
