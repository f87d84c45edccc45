# 65 DAC output error that lasts after a coarse carry

**Symptom.** In a 200 ns transient at tt from code 2047 to 2048, the DAC current settled 77 nA (about 20 LSB) above its DC value at 2048 and stayed there to the end of the run. Every node that carries current was within a microvolt of the operating point at 2048. The difference sat in the output-network nodes oal, oar, oalr, ob, oall, oarr, oarl, obr and obl, which were 0.1 to 0.3 V below obus and rising at about 1 mV/ns.

**Cause.** At this carry every switch around these nodes turns off, and the falling gates pull the isolated nodes down through the overlap capacitance. Afterwards only the 1 GOhm keepers and the off switches reach them. The leakage of the off switches refills them from obus and from the output cascodes, and the output counts that charge as DAC current for hundreds of ns.

**Fix.** Each of the ten output-network nodes is tied to obus by a stack of slvt PMOS switches on the same bits as its own switches, so that the tie conducts exactly when the node has no other path. The ties carry no current in DC. The decode test checks for all 4096 codes that no output-network node floats and that no tie joins a dumped or divided element to obus. After the change the current 40 ns after the carry was 0.8 nA from the DC value. The 25 tie switches took the transistor count from 273 to 298. The bench now prints glitch_residue_na, the error in the settle window at the end of the reference period after a code change.

**Run.** The glitch deck of the DAC bench at tt (bias, ring_bias as the load, kit inverters on the bits) in plain ngspice, codes 2047 to 2048 held for 200 ns and codes 2048, 2047, 2048, 2049, 2048 held for 40 ns each, against the operating point at 2048.
