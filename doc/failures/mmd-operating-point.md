# Divider: no operating point

## What failed

The first divider deck (divider alone, tt, P = 3, clock low at time zero) stopped before time zero with "Transient op failed, timestep too small". Gmin and source stepping both failed first. A single 2/3 cell failed the same way.

## Cause

A TSPC output floats while its clock is low, with only leakage to define it. In a 2/3 cell that floating node feeds the cell's own next state through the NAND gates, so Newton's method has no well-defined point to move to.

## Fix

A deck that holds the divider must start it from a valid state with `.ic`: Q1B of every cell at vdd, Q2B of cells 0 to 2 at 0, the mode outputs M0 to M3 at 0, and the retimer's QI at 0 (in the divider bench, `xmmd.xc0.q1b` and so on). Each cell then starts in state Q1 Q2 = 01. With that the divider and retimer alone converge at tt, ss and ff. The whole divider bench, with its fixture drivers, XSPICE logic and the P register, still failed at ff (`signoff sim signoff/rxpll.toml mmd --corner ff`), so the bench skips the operating point (`uic`) and keeps the same `.ic`. Every other node starts at 0 V, and the bench leaves out the first 0.1 ns and the first division.
