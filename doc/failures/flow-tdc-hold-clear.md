# Flow: the TDC outputs were held for 300 ps, longer than the earliest clear

## What failed

The SDC gave `q` and `sq` a minimum input delay of 300 ps after CKL. It came from the tdc bench at ff, where refbuf clears the latches 334 ps after REF falls and CKL rises 18 ps after REF falls. At the crossing ff, 125 C and 0.665 V the same bench clears 184 ps after REF falls (table of the crossing runs, schematic), so hold on the paths from the TDC into the sampling flops was timed against a window that the chip does not give.

## Cause

The clear delay is compensated over the three corners but not over their crossings (failure note "refbuf: an RC clear delay cannot hold 0.3 to 0.4 ns over the corners"), and the constraint was taken from the corners alone.

## Fix

The minimum input delay of `q` and `sq` is 150 ps. The crossing table does not give CKL's own delay after REF's fall at that point, so we took it from the refbuf failure note, whose standalone run puts the clear 0.16 ns after CKL there (about 24 ps of CKL delay, against 18 ps at ff), and allowed 34 ps. The flow then repairs hold on those paths against the shorter window. If a later refbuf clears earlier than 184 ps, this figure must follow it.
