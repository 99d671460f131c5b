# Drift case at ss: no operating point at -40 C

## What failed

In the fresh-clone CI of commit 4d4da61 the dco bench and the model bench both stopped at ss in their drift measurement. The operating point of the tuning deck at code 0 (the seed that the drift code's own operating point starts from) at -40 C with the ss devices and supply failed with "Transient op failed, timestep too small, trouble with node enb". Every stepping method had failed before it (dynamic and true gmin stepping, source stepping), so no row of either bench was measured at ss.

## Cause

The deck's Newton start holds the ring nodes at 0.4 VDD and the starved rail VR at 0.78 VDD. At -40 C and ss the ring's devices are so weak that this start is far from the answer (VR settles at 0.452 V, the ring nodes at 0.220 V), and every homotopy ends in NaN. The same deck converges with plain dynamic gmin stepping when only the bias cell's nodes and the DCO's input are set, and also with no nodeset at all. Gear integration and more gmin or source steps did not help.

## Fix

The operating point now tries, as its last start, the bias cell's nodes and the DCO's input alone, with the ring and VR left to the solver. The earlier starts are tried first, so every point that converged before gives the same answer. With the fix, `signoff sim` of the dco bench at ss on commit cf42f09 (schematic) measured every row (range 2.2905 to 5.2429 GHz, drift margin 0.389 %), and the model bench at ss on the same commit measured bandwidth 3.49 MHz, jitter 1.627 ps and the worst channel spur at -36.67 dBc.
