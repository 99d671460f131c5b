# DCO: the start-up transient stalled

## What failed

The first start-up transient of bias, oscillator, phase buffers and lane samplers, from ENB falling with BYPASS high, stopped with "Timestep too small, trouble with node enb", at 0.1 ns with 1 ps steps and at 10 to 150 ns with steps of up to 1 ns.

## Cause

Two things. With the bias off the ring sits at 0 V, so INP and INN of every phase buffer are equal and its crossing latch stays on its metastable point (A and B both at 0.53 V in the operating point). A .nodeset on A and B did not move it, and the transient stalled as the eight latches resolved. The ENB input, 1 kOhm on 1 fF, has a time constant of 1 ps, and trap integration rang on it once the steps grew to nanoseconds.

## Fix

The start-up run leaves out the phase buffers and lanes, which load only the ring nodes, and gives the ring no kick, so it stays on its balanced operating point while the gates settle. It uses gear integration. The run then takes about 1200 steps and 4 s at tt.
