# Logic bench: relock sweep wrote channels out of range at N = 19

## What failed

The first relock sweep gave a relock of 0 cycles for 19 to 19.5 and back. The FCW write had been refused with pslverr, so nothing switched.

## Cause

The sweep took f = 1/32, 1/2 and 0.2 at N = 19, replacing only 31/32. FCW 19.5 is outside 16.0 to 19.2 as well.

## Fix

At N = 19 the sweep uses f = 1/32 and 0.2, and every switch of the sweep checks that its FCW write was accepted.
