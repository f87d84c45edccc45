# 87 Settling run closed on a stale PFD state

**Symptom.** In the first settling run with the reference held low over the ten held fb cycles, vctrl fell from 0.352 V to 0.15 V within 2 ns of the closing reference edge, although the feedback was 108 ps late, and the run then stopped in "timestep too small".

**Cause.** With the reference low, the first held fb edge set the PFD's down state, and nothing cleared it. The closing reference edge set up and met that old down state, so the PFD reset at once, and the late fb edge 108 ps later set down again. It stayed set until the next reference edge, so the pump sank current for nearly a whole reference cycle. The loop had paired the reference edge with an fb edge one cycle old.

**Fix.** One reference edge half a cycle before the loop closes clears the down state while the pump is still disabled, so the closing edge finds the PFD idle, as the model's plant starts it. The ten-cycle run needs no such edge, because the divider leaves reset only just before it closes and gives no fb edge before the first reference edge.

**Run.** `signoff sim signoff/dev-loopbench.toml loop --corner tt --at ratio=20` on the merged circuits, and the same settling deck in a scratch folder with up, dn and rst saved.
