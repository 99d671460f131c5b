# Logic bench: loss of lock read as raised in a locked loop

## What failed

With the RTL of the sequencer, `cold_start_spur_ss` and `cold_start_near_integer` (synthetic parameter sets) failed the check that loss of lock is never raised over 300 cycles in lock, although lock stayed asserted and the phase error stayed within 2.3 ps.

## Cause

The check took `loss_of_lock` as a pulse. In the RTL the port is the sticky status bit, which had been set by a loss of lock during start-up and stayed high.

## Fix

Each case now clears the sticky bit through STATUS (write 1 to bit 8) at the point from which it judges, for example on lock or just before a switch, and then checks that the port stays low. The check works the same for a pulse.
