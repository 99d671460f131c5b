# TDC: latches that read 0 flip to 1 while the TDC clears

## What failed

With 250 ps between the clear of one conversion and the arming of the next, the bench at ss (`signoff sim signoff/rxpll.toml tdc --corner ss`) stopped with "the TDC was not cleared before conversion 1". Q7 and Q31 were high between 100 and 230 ps after RSTB fell, although both had read 0.

## Cause

The Y chain has 4 stages and clears before the 11-stage X chain. A latch that read 0 (Y first) sees its Y input fall while its X input is still high, so its X-side NAND pulls nx low and Q rises. It falls again once the X tap clears, about 230 ps after RSTB at ss.

## Fix

None in the circuit, because the logic samples Q at the CKL edge, 0.3 ns or more before the clear, and the TDC has 1.6 ns to clear before the next arming. The bench waits 400 ps between the clear and the next arming and checks that every tap and Q is low when it arms. Note that Q can pulse high after RSTB falls, so nothing may sample Q during the clear.
