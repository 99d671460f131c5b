# Phases bench: a ring that had not started at the lowest code

## What failed

The first version of the range runs stopped the phases bench at ss with "seed 6 at BAND 0 FINE 0: a phase swings only 1.94e-05 V". It ran on a trial sizing of the phase buffer (input pair of 12 and 24 fins, latch of 8 fins, schematic). In that run every OUT sat at a rail until about 0.55 ns, and the eight phases were only beginning to toggle when the run ended at 0.7 ns.

## Cause

Each run starts on the ring's balanced operating point and a 1 fC kick on R0 starts it. At the lowest code the ring has its largest capacitance and its smallest gain, so the kick grows slowly, and with this seed's offsets it needed more than half of the 0.7 ns that the tuning decks allow. The buffers only toggle once the ring's swing beats their own offsets.

## Fix

A range run whose window shows no clean ring is made once more and measured from 0.95 ns, over the same 0.45 ns. The bench prints a line for each such rerun. Seeds whose first run is clean keep their figures exactly.

On the ring redrawn at 20 nm the lowest code at ss runs near 2.4 GHz, and every seed's first run held only up to two whole periods, pooled over the phases. The rerun's window is therefore stretched to three periods of every phase with a fifth to spare, estimated from the first run's edges as the tuning decks do.
