# 41 Divider bench fails its operating point at the fast corner

## Symptom

The hand run of the divider bench at the fast corner (ff, -40 C, 0.735 V) stopped at ratio 20 with "Transient op failed, timestep too small" after gmin and source stepping had both failed. Ratio 10 in the same run had converged.

## Cause

With the clock stopped, the output nodes of the TSPC flops float and the keepers in div23 form latches, so the operating point has more than one solution. Which ratio converged was a matter of chance. The same bench also released rst after a single clock edge, which left the reset synchronizer in whatever state the operating point had given it.

## Fix

Both bench supplies now ramp from zero in 50 ps, so the operating point is the trivial all-zero one and the flops power up under reset. The clock gives four rising edges before rst falls (at 0.8 ns), so the synchronizer holds a sampled high at release, as it will in the PLL, where the ring runs before the divider is released.
