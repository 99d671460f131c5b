# Noise: the ring kicks carried three quarters of their charge

## What failed

The first noise runs at tt divided each kick's time shift by 0.3 fC, but the PWL pulse on R0 carried only 0.225 fC. Every sensitivity was 25% low, and the ring's white and flicker FM 2.5 dB low.

## Cause

The peak current was the charge over the pulse's width plus one edge (4 ps), while a trapezoid with 1 ps edges and 3 ps between its half-height points holds the peak times 3 ps.

## Fix

The peak is now the charge over 3 ps, and a test integrates the PWL of all 32 kicks and compares it with 32 times the stated charge. The runs were repeated.
