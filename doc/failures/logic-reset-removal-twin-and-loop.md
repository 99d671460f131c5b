# Registers without reset broke the twin test and the loop bench's logic log

## What failed

With the registers that need no asynchronous reset turned into plain flops, every RTL testbench and the logic bench passed, but two checks outside them failed on the merged design. The twin test (`tests/test_logic.py`, RTL against the Python twin of the tracking logic at 18 + 1/1024 and 18.03125) gave different FINE codes from the first active cycle (RTL 132, twin 133). The loop bench at ss stopped in its open-loop alignment with "could not convert string to float: 'x'", because the first line of the logic's log, at the first CKL edge, held unknowns in the STOP-missing flag and the filter's output.

## Cause

The decoder's sampling stages had lost their reset to the mid code. They then sampled the latches during reset, so the filter saw real errors on the cycles where it used to see zero, and the twin, which starts from two zero words, no longer followed. The STOP counter's two samples and the filter's integrator and output had no reset either, and d_cosim logs them before their first load.

## Fix

The decoder, the STOP counter's samples and the loop filter keep their asynchronous reset, as before. The other registers stay without one. The twin test, every RTL testbench and the reset test pass again.
