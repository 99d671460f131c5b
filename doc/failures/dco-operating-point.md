# DCO bench: the operating point ended in NaN

## What failed

The first tuning decks (bias, DCO, eight phase buffers and 32 lane samplers, tt) failed their operating point at some codes but not others. Band 16 failed where band 0 and band 31 passed. ngspice went through dynamic gmin, true gmin and source stepping, spent up to 150 s, and stopped with "Timestep too small" and every node at NaN.

## Cause

Three things combined. The band capacitors had no DC path while their switch was off, the sampler tails had none while CK was low, and the KLU solver failed on the nearly singular matrix that these nodes left, where the default solver did not. The balanced ring and the eight crossing latches gave Newton many equally good directions on top of that.

## Fix

Each band capacitor has a 100 MOhm bleeder to VSS inside the DCO. It costs nothing at the ring frequency and defines the node. The sampler fixture has a 1 MOhm bleeder on its tail. The bench now finds the bias cell's own operating point first, then the operating point of the fixture without samplers, using the default solver, and passes those node voltages to every transient as a `.nodeset`. With that, every transient operating point converges in a few Newton iterations.
