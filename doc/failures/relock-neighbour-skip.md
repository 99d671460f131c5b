# Relock sweep: skipped neighbour bands corrupted the slope

## What failed

The relock sweep on the model (`relock_us`, Verilator) gave 2.172 µs at tt. At ss the cold start at 17 never locked, and at ff the switch from 18 to 18.96875 did not settle. A single run at ff with a trace showed a learned slope of 256.6 FINE codes per unit of FCW, where band 12 of the model needs 185. At ss the slope came out at 136 against about 257.

## Cause

The neighbour of the start-up band was skipped whenever its first guess, one default band step (100 codes) away, fell within 32 codes of a rail. With the base band near mid-code one neighbour was always skipped (at ff, band 12 from 117 guessed 17, while it locks at 72). Training then picked the base band, whose FINE at N + 1/2 was above 224, so the walk moved it to the skipped band with the default or mean band step. The slope was measured against that estimate, which was 36 codes off at ff and about 64 codes off at ss. Every later preset inherited the error. At ff the sweep's switch from 18 to 18.96875 did not come within ±2 codes by the 500-cycle cap, so loss of lock restarted band search, and the mean ratio of 18.09 over the last 1000 cycles is mostly the restarted start-up at N = 18. At ss the channel switch from 17.5 to 17 preset FINE 55 in band 19, which cannot reach 17.0, so the loop railed and band search restarted.

## Fix

Both neighbours are now always tried, from their guess pulled inside 32 to 224 codes. The training switch leaves its learned band only when the predicted FINE is outside 0 to 255, so its slope is taken from a measured FINE at N. The slope now comes out at 185 (ff), 203 (tt) and 258 (ss). The sweep then gives 0.872 µs at ff, 0.980 µs at tt and 2.356 µs at ss, with the ss cold start at 17 locking and no switch raising loss of lock.
