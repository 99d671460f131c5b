# The LMS walked the DTC gain at a near-integer channel

A cold start at 17 + 1/65536 in `rxpll_logic_tb` (Icarus) ended with a DTC gain of 441.05 codes against 470.59 in the model, 6% low, although training at 17.5 had been close.

At this channel the residue moves by 1/65536 a cycle, so (1/2 − r) stays near 1/2 for thousands of cycles. The LMS then follows the sign of the loop's own mean error, which sits a fraction of a step off zero from the TDC's quantization, and walks the gain at up to half a code a cycle.

In tracking the LMS now runs only when the fraction is between 1/64 and 63/64, so the residue sweeps its range within 64 cycles. Training at N + 1/2 is unchanged. The same cold start keeps 468.52 codes.
