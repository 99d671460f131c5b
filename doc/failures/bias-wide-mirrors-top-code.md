# Bias cell: wider mirrors cut the spread, and the ff bench then stopped at the top code

## What failed

We gave the bias cell's constant-gm core and outputs twice their fins and the threshold-referenced mirrors and outputs four times, at the same ratios (commit 341012f). In our own 16-seed tuning deck at tt the ring's spread fell from 3.44 % to 2.65 % rms. The dco bench at ff on that commit then stopped at BAND 31 FINE 255 with "period drifts from 1.247e-10 to 1.242e-10 s", while the same bench on the narrower cell (commit 54ede0c) had measured that point.

## Cause

A 1.5 ns run of that point gave periods of 124.75, 124.61, 124.43, 124.14 and then 124.66 ps and steadier, a dip of about 0.5 % in the first 0.6 ns after the kick, while VR, VB, VD and the supply current were flat from 0.125 ns on. At 8 GHz the bench's window holds only about three and a half periods a half, so that dip decides whether the 0.2 % limit holds. The wider cell changed the bias current by under 1 %, enough to tip it. We did not find what dips, and the phase buffers and lane samplers, which settle over a few hundred picoseconds, are one candidate.

## Fix

None yet. The bias cell went back to the narrower mirrors (commit fd75688), whose bench runs passed at every corner.

## Status

Open. The top code at ff runs near 8 GHz, far above what any corner needs, and its measurement is fragile.
