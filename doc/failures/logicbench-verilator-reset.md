# Logic bench: Verilator started the closed loop from zero codes

## What failed

The first closed-loop run of the cocotb harness on Verilator 5.046 (`rxpll.model.cosim.run`, the RTL before the sequencer landed, a synthetic parameter set, FCW 18 with FINE preset 92) differed from the same run on Icarus 13 from the first reference cycle. Verilator's outputs read 0 for BAND, FINE, the DTC code and P after reset had been driven low, so the model started with the DTC at code 0 and a STOP 430 ps early, and the two simulators gave different FINE codes from cycle 7 on.

## Cause

Verilator starts every flop at zero. The reset synchroniser's output was therefore already low at time zero and never fell, so the flops with an asynchronous reset on it saw no edge and were reset only by the first CKL edge. Icarus starts them at x, and the step from x to 0 counts as a falling edge.

## Fix

The harness drives rst_n high at its start, low 1 ps later, and holds it low through the first CKL edge before it reads the reset codes for the model. The model's first REF edge is the simulator's second. Both simulators then give the same codes and phase errors cycle for cycle over 3000 cycles.
