# The flow's power came from the wrong tracking window

## What failed

The fresh-clone CI of commit 6ee4032 gave the routed logic 8.210 mW, where the run before it gave 1.72 mW on nearly the same logic. The loop filter alone drew 6.643 mW.

## Cause

The flow bench takes the switching of every register from the RTL testbench's first tracking window, which the activity module found by waiting for the tracking state. A new case, a cold start with the fine gain 25 % high and the TDC step 20 % low, now reaches tracking ahead of the cold start at 18.03125, so the window moved to a loop at a high gain on another channel. A first fix waited for the case by its name but still caught the tracking state left over from the case before (5.030 mW).

## Fix

The window waits for the cold start at 18.03125 by its case name, then for that cold start to leave tracking and come back. Measured again on the CI's routed layout (`python3 -m rxpll.benches.flow --folder ... --measure-only` on a copy of that run's flow folder, with the RTL of that commit and the activity module as fixed here), the logic draws 1.760 mW, 1.027 mW of it in the DTC code's product and 0.341 mW in the loop filter. Row logic_power still misses its 1.5 mW.
