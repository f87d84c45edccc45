# 31 Pump up and down currents drift apart over the output range

**Symptom.** With the replica switch fixed (note 30), the charge pump bench still gave a worst up/down mismatch of 9.1 % at tt and 13.4 % at ss over out = 0.25 to 0.45 V at trim 8. The up current was 4.9 % high at 0.35 V.

**Cause.** The plain sources have a low output resistance. A unit at 1 uA rises by about 6.5 % as its drain goes from 0.2 to 0.4 V, and the figure is the same at l = 40, 100 and 200 nm and for every threshold flavour in these models, so a longer source buys nothing. The up current falls and the down current rises as out goes up, so the mismatch has twice that slope. At out = vref the up source also sat at a larger drain voltage than its diode, which moved the balance point above vref.

**Fix.** Every source became an RVT device under an SLVT cascode that shares its gate line, with the same stack in the NMOS reference diode and in the PMOS mirror diode. The threshold difference leaves the lower device about 0.15 V of drain, so no extra bias line is needed. A first try at a 21:22 mirror ratio to center the balance point was dropped once the cascodes were in.

At ss the PMOS steering switch then took most of the headroom at out = 0.45 V, because its gate drive is only the source node voltage. The up steering switch and its replica went to SLVT with 12 fins, and the PMOS cascodes to 32 fins, which lowers the cascode's own gate drive need and leaves the source more drain voltage. The down switches followed to SLVT and 12 fins for equal PFD loading (note 34).

**Result.** The worst mismatch at trim 8 is 0.77 % at tt, 4.41 % at ss and 0.41 % at ff, and the worst point at ss is out = 0.45 V, which at ss lies 0.1175 V above vref.

**Run.** Charge pump bench by hand with ngspice at tt, ss and ff for each step, and the final cell through `signoff sim` at all three corners.
