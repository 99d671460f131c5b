# Icarus reports unknown bits that are not there

The reset check of rxpll_logic_tb first reported an unknown output in every sample (`tests/rtl/run.sh test`, Icarus 13, no corner), while each output printed as a known value. The logic was not at fault.

Icarus 12 and 13 return 1 from `$isunknown` on a concatenation wider than 32 bits, such as `{band, fine, dtc_code, p, error, stop_missing}`, even when every bit is 0 or 1. `$countones` on an expression (`$countones(a ^ b)` of two 4-bit variables) also returns wrong counts. Both work on a plain variable.

The testbenches now test for unknowns with an XOR reduction of a variable, `(^outputs) === 1'bx`, and count bits with a loop. Any reset test of this logic in Icarus should do the same, because the bug makes it fail on a clean design.
