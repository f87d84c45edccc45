* =============================================================================
* ring.sp    four-stage pseudo-differential ring oscillator
* =============================================================================
.subckt ring outp outn band2 band1 band0 stop pbias nbias vdd vss

* stages
Xstage1  outn outp p1 n1        band2 band1 band0 stop pbias nbias vdd vss  ring_stage
Xstage2  p1   n1   p2 n2        band2 band1 band0 stop pbias nbias vdd vss  ring_stage
Xstage3  p2   n2   p3 n3        band2 band1 band0 stop pbias nbias vdd vss  ring_stage
Xstage4  p3   n3   outp outn    band2 band1 band0 stop pbias nbias vdd vss  ring_stage

* Stage 4 feeds stage 1 crossed for the odd inversion. The inner nodes carry
* no dummy inverters because an INVx2 input is under 1 % of a node's load.
.ends ring
