# TDC: the X-tap ballast made the operating point singular

## What failed

The first ballast on each X tap was a pair of MOS capacitors, a pfet and an nfet with drain, source and bulk tied to their own rail. A standalone deck of the whole TDC at tt (`ngspice -b` on an `.op` deck, scratch folder) went through dynamic and true gmin stepping with "singular matrix" warnings on the internal drain nodes of those devices, and needed source stepping, about 14 s of CPU before the transient started.

## Cause

A device whose drain and source sit on the same rail leaves its internal drain node with no conductance of its own while the device is off, so the matrix is singular until gmin is large.

## Fix

The ballast (`tdc_ballast`) is now an inverter of 14 fins with its own output net, which keeps the same gate load on the tap and gives every node a DC path. The whole TDC still needs source stepping for its operating point, so the bench starts its transients from initial conditions (`uic`, with the middle node of every inverter pair set high) and lets RSTB hold the TDC cleared for the first 60 ps.
