# DCO: the first ring was too slow for the band

## What failed

The first cut had RVT stages of 16 fins at 20 nm and band switches of 2 to 32 fins per bit on every ring node. Its first tuning deck at tt (standalone run, one code) gave 2.98 GHz at BAND 16 and FINE 128, with VR at 0.57 V, where the range needs about 4.4 GHz near mid-code.

## Cause

The off band switches alone hung 62 fins of drain on each ring node, about as much as the stage itself, and the RVT stage needed VR near 0.57 V for its current, which left the starving device almost no headroom to speed the ring up.

## Fix

The switches were cut to 1, 1, 2, 4 and 8 units per bit (half of binary above the LSB pair, so the switches that turn off at the band 15 to 16 step equal the one that turns on), and the stages moved to low-threshold devices at 40 nm. Frequency is now set by the band capacitors and a fixed capacitor per node rather than by the switch parasitics.
