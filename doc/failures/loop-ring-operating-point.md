# The full loop had no operating point

The first transistor deck of the loop, run alone at tt, stopped before time zero with "Transient op failed, timestep too small" and "trouble with node xpll.xbias.vn", after gmin and source stepping had both failed. Holding the ring nodes apart with `.ic` (R0 to R3 at 0, R4 to R7 at vdd) was enough for bias, dco and the phase buffers with their lane loads, but not once the TDC, MMD and retimer were in. `.nodeset` values for the bias and dco nodes did not help either.

The ring has no stable point, the TDC latches and the capture flops are bistable, and the MMD's TSPC nodes are dynamic, so Newton's method has no single answer to find.

The transistor run now skips the operating point (`uic`). A small deck of bias and dco alone, at the preset codes, finds their operating point, and its node voltages, the ring pattern above and VDD start the run. Every other node starts at zero and settles within the lead-in cycles, which come before any figure is taken. VDD has to be among the initial values, because with `uic` a capacitor to VDD takes its initial voltage from them. Without it the DCO's starving gate started 0.7 V high and the ring did not run.
