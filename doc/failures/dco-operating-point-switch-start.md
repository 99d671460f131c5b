# Oscillator operating point: the switch-node start lost the top code at ff with high passives

## What failed

With every fine DAC switch as large as its cell, the bench starts each closed switch's source node at the supply, which Newton needs at the ff corner. At ff with r_scale 1.15 and c_scale 1.10 that start failed instead. The operating point of BAND 31 FINE 255 (`seed_high.sp`) went through gmin stepping, source stepping and a transient operating point, and ended with "Transient op failed, timestep too small" and every node at NaN. The dco and phases benches both stopped there in `make crossings` on commit dbbcd39, schematic.

## Cause

Newton has no single good start for this point. We ran the failed deck again with one change at a time, and it converged without the switch nodes, with the ring nodes left free, with VR at 0.65 V instead of 0.57 V, and with 1 TΩ from every node to ground. All four gave R0 at 0.22012 V within 2 µV. The start that the ff corner needs is the odd one out at this crossing.

## Fix

A point whose operating point fails is tried once more without the switch nodes (the same operating-point deck, run again in the point's folder with a `.nodeset` that leaves those nodes out), and its failure stands if that start fails too. A point that converges from the first start keeps it, so the figures at tt stay as they were. In `make crossings` on commit 9b0fa51 the dco and phases benches at ff with high passives found the top code from the second start and ran to their end.

## Status

Mended.
