# TDC: thresholds from one timed conversion were 0.6 ps off at the top code

## What failed

With the tap delays timed in one conversion at STOP - START = 48 ps (code 15), the reconstructed threshold of code 31 was 96.76 ps at tt. Bisecting STOP directly on the whole TDC (standalone runs at tt, seven conversions per code) gave 97.36 ps. Codes 0, 15 and 16 agreed within 0.07 ps.

## Cause

The tap delays move with the data. A latch input loads its tap a little more when the latch's output switches, so the X taps are slower and the Y taps faster when most latches read 1. Between code 0 and code 31, X tap 10 moved by 0.5 ps and Y tap 3 by 0.4 ps (standalone runs at tt).

## Fix

The bench times the taps in three conversions, just below the first threshold, near the middle (50 ps) and just above the last threshold. Each threshold takes the tap delays interpolated at its own value of STOP - START. Against direct bisection on the whole TDC, the schematic results agree within 0.15 ps at tt (codes 0, 8, 15, 16, 24, 31) and within 0.18 ps at ss (codes 0, 15, 16, 31). These checks were standalone runs of the bench's own conversion deck, outside CI.

The data dependence is a nonlinearity of the circuit as well. It bends the transfer curve by about 0.3 ps at the ends, a tenth of a step, and does not threaten monotonicity.
