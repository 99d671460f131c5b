# DCO: the ring had a stable latched state

## What failed

With keepers at a third of the stage (24 fins against 72), a standalone deck of the DCO and its eight phase buffers at tt (ngspice in a scratch folder) forced the ring into the pattern R0, R2, R4, R6 high and R1, R3, R5, R7 low with 60 ps current pulses, then released it. The ring never left that state: R0 and R4 sat together at 0.32 V, VR fell to 0.37 V, and nothing oscillated for the remaining 1.4 ns.

## Cause

The four pseudo-differential stages form one loop of eight inverters, an even count, so the loop on its own is a latch. Only the keepers make the two sides of each stage complementary, and at a third of the stage they lose to the main inverters in the latched state. The tuning bench never showed this, because its kick starts the ring from the balanced operating point towards the differential mode, but a power-up with mismatch could land in the latch.

## Fix

The keepers are now half the stage (36 fins). The same forced-latch deck then escapes into normal oscillation within 0.8 ns at tt, ss and ff. The stronger keepers slowed the ring by about 12%, which was taken back by reducing the fixed capacitor on each ring node from 12 fF to 6.5 fF and the band unit from 1.33 fF to 1.22 fF.
