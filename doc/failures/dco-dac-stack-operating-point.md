# Oscillator: two-high DAC cells lost the operating point when cold

## What failed

In the first redraw on 20 nm gates every fine DAC cell was a two-high stack of the fins it had at 40 nm, and the DAC diode was a stack to match. The operating point of BAND 0 FINE 0, with the bias cell's own point as the start, ended in "Transient op failed, timestep too small" with every node at NaN at ff (-40 C) and at tt with the temperature set to -40 C. The log named the filter bypass switch and VB for the singular matrix. The same deck converged at 25 and 125 C.

## Cause

With FINE at 0 every DAC switch is open. The node between the two devices of each cell then connects to nothing but off devices, and at -40 C their leakage is too small to give Newton a usable conductance. We ran the failed point again with one change at a time. It converged with the DAC cells as single devices and with the ring's stage devices at 40 nm, and failed with the older bias cell, with RVT starving devices and with 72-fin stages. A `.options` line with more gmin and source steps, 1 TΩ shunts or higher iteration limits did not help.

## Fix

The DAC cells and the DAC diode are single 20 nm devices. Speed does not matter there, but neither does a stack, since each cell's fins already set its weight and the diode matches the cells' length. The operating point at ff then converged at every code the dco bench runs.

## Status

Mended.
