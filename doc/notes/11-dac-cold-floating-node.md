# 11 DAC operating point at -40 C with both switches of a pair off

**Symptom.** After the row and column decode (note 10), integral_dac still had no operating point at ff and -40 C for codes 0 and 2048. The log ended in NaN at an element's series node and "trouble with node ib".

**Cause.** With its row and column both off, the node between the two switches of element 15 (and the other series pairs) is held only by subthreshold leakage, which is many decades smaller at -40 C. One such node was enough to stall the solution. Any one of a 10 GOhm load on that node, on the element's source node or on the NAND stack nodes also cured it, which showed that the conditioning was marginal.

**Fix.** Each series node is pulled to vss by a one-fin NMOS whose gate is the inverse of its row (r1b, d11b from a new inverter, r3b). The pulldown is on only while the row switch above it is off, so it never carries element current.

**Run.** integral_dac alone with iout held at 0.35 V at ff and -40 C, codes 0, 1792, 2048, 2304 and 4095 in plain ngspice.
