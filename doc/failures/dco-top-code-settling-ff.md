# Oscillator bench: the top code still settling at ff

## What failed

With the redrawn oscillator and the bias cell of commit 341012f, the dco bench at ff (`signoff sim signoff/rxpll.toml dco --corner ff` on commit 7b0ff92, schematic) stopped in its tuning table with "band 31 fine 255: period drifts from 1.247e-10 to 1.242e-10 s". No row of the bench was measured. The same bench on the redraw's first commit (89fd29b) had measured that code at 7.95 GHz.

## Cause

Not analysed yet. The ring at band 31 and FINE 255 runs near 8 GHz, and its period over the 0.45 ns window stays near 124.65 ps until 0.45 ns and then shortens to about 124.0 ps by 0.6 ns, so the bench's check of 0.2 % between the two halves of the window refuses it. The run ends at 0.7 ns, and whether the period settles after that is not known.

## Fix

None yet. A longer run of the top code would show whether the ring settles or keeps moving (for example a bias node that still charges), and the bench's rule for slow points could then be extended to points that drift.

## Status

Open.
