# 200 Offset bench after the PFD clear

**Symptom.** In a clean-clone run of .ci/run at d56ed46, the first with the PFD clear of design note "PFD cleared across the divider release", the offset bench failed at ff with both wire loads and at ss with doubled wire loads, so static_phase_error and static_phase_error_wire2x had no value there. At ff the nominal start point found no operating point ("Timestep too small; initial timepoint: trouble with node xrefa.n_m0_d"). At ss with doubled loads seed 18 never saw an early call: its search stopped at the earliest fb source edge that the deck allows, a pin skew of -4.64 ps, where the sampler only half decided.

**Cause.** The five devices of the clear sit in the PFD, which is drawn second, so every later block (pump, OTA resistor, bias and the divider's output stage) drew different threshold offsets from the same seeds, and seed 18 moved past -4.64 ps. The reach came from the ref source edge at 30 ps with a 10 ps ramp, so fb could lead by 20 ps at the sources, about 15 ps of which the divider's output stage takes back. At ff the clear's inner nodes (clrb, nand1) and the NOR's inner nodes (nor1, nor2) had no initial value beside the other PFD nodes, and the operating point at ff is marginal in this deck (design note "Offset bench over its CPU target"): with clrb and nand1 held and the NOR nodes free, the start point converged, but every other search call lost its operating point.

**Fix.** The ref source edge moves to 40 ps and the nominal stop to 120 ps, which keeps the same time to decide after the ref edge and lets fb lead by 30 ps at the sources. The idle .ic holds clrb at vdd, nand1 at 0 and nor1 and nor2 at vdd, which is the idle state with clr low. Every offset deck carries a 1 TOhm shunt on each node (rshunt), because at ff with doubled loads seed 18 then still found no start point, and with it did. Seed 32 at ff found no start point of its own at either wire load, and a seed whose own start point fails now takes the nominal start point as its nodesets, which gave it one.

**Run.** The clean-clone run of d56ed46 (build/signoff/gorelock/spec/offset of that clone), the start deck of ff and the search deck of ff seed 8 in plain ngspice with each set of initial values, and `signoff sim signoff/gorelock.toml offset` at tt, at ss with doubled loads and at ff at 4c72e19 with these changes: static phase error 2.811 and 3.341 ps at tt, 4.546 and 5.439 ps at ss and 1.613 and 2.067 ps at ff, with 0.15 and 0.3 fF of wire load. The figures before the clear were 2.68 and 3.20, 4.37 and 5.17, and 1.51 and 1.98 ps.
