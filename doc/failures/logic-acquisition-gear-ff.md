# Cold start at ff never locks on the 20 nm DCO

## What failed

With the parameter sets of the redrawn DCO, the logic bench's cold starts at ff (the temperature ramp at 18.5 and the switch case from 16) never locked. The sequencer went from band search to acquisition, stayed there about 1,365 cycles and went back to band search, for all 7,500 cycles of the case. The model bench at ff printed no start-up or relock figure for the same reason.

## Cause

Acquisition runs at the raw ALPHA and BETA presets with the gear, which multiplies alpha by 4 and beta by 16, before the loop gain is measured. The redrawn ring's FINE gain at ff puts the raw loop gain at 0.12 (0.11 before), and the linear loop with the real delay and that gear peaks by 26 to 31 dB at ff, so the error rings for longer than the settling window allows.

## Fix tried

A gear of 2 and 8 keeps the peaking under 6 dB at every corner, and with it the logic bench locked at ff. It left the RTL testbench's low-gain acquisition (G 0.04, the fine gain 30 % low and the TDC step 30 % high) slower than the lock detector's 500 cycles, and a gear of 2 and 16 failed three testbench cases. The gear is back at 4 and 16.

## Status

Open. Acquisition needs gains that follow the loop, for example scaled by a rough loop gain taken during band search, and the lock detector's limit has to hold at both ends of the gain range.
