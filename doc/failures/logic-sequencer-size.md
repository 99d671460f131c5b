# The sequencer is still over its cell budget

## What failed

The logic must fit about 8,000 cells after the flow. The quick count of `tools/logic_cells.py` gave the sequencer with its multiplier, divider and gate 6,552 cells on commit 15f228a, against a budget of 3,500, and the whole logic 12,063.

## Cause

The multiplier and the divider each had their own registers and adder (421 and 444 cells), although the sequencer never needs them for more than one result at a time, and the divider ran all 40 quotient bits when the sequencer can use 21. The learned tuning was kept at u8.8 and read through two table ports. The rest is next-state logic spread over the states: in trial syntheses the neighbour learning costs about 540 cells, the upper bands 465, the loop-gain measurement with the scaling 440 and the band search 420.

## Fix

One serial unit (`serial_multiply`) now forms every product and divides it in place through one adder, with a 21-bit quotient whose top bit flags an overflow. The training's FINE at N lives in the step accumulator, the preload residue is read from the quotient, the learned tuning is kept at u8.4 and read through one port, the loop-gain trial and the band choice each take one adder, and the learned entries and the references sit on their own clock gates. Every step kept the behaviour: the RTL testbenches pass and the logic bench gives failures = 0 and reset_unknowns = 0.

The sequencer with its unit is now 5,285 cells and the logic 10,797 (commit 980c25a), still about 1,800 over the sequencer's budget. On the model parameter sets the worst relock at ss moved from 1.440 to 1.460 µs and start-up at ss from 27.09 to 27.08 µs. What remains needs a structural change, a sequencer that steps a small table of operations instead of a case per state.
