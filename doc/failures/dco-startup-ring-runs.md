# Oscillator: the start-up transient stopped when the ring began to run

## What failed

With the ring on single 20 nm devices the start-up run of the dco bench at tt stopped 223 ns into the bias wait with "Timestep too small, trouble with node enb" (`startup.log`, steps of up to 1 ns, gear). The bench printed no start-up figures.

## Cause

The old ring stayed on its balanced operating point through the whole run, so the run could take nanosecond steps. The new ring does not. Once VR passes about 0.15 V, R0 and R4 drift apart, the ring flips and then oscillates (a run to 300 ns with steps of at most 10 ps showed it). Steps of up to 1 ns cannot follow the first flip. Loosening reltol to 1e-2 moved the stop to 99 ns.

## Fix

The run holds its steps to 20 ps at most. It then reaches the end at 1.134 µs and took 4.7 CPU-minutes on a loaded machine, against about 4 s before. VB ended the bias wait at its final level within the run's resolution.

## Status

Mended, at a cost in CPU time. A ring without a latched state at low VR would let the run take long steps again.
