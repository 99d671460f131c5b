# Band search left FINE near its rail

A cold start in `rxpll_logic_tb` (Icarus) with the fine gain 30% low (0.91 MHz a code) and the TDC step 30% high (3.9 ps) never reached tracking. Acquisition timed out at 500 cycles four times in a row, each time with FINE at or near 255, and band search restarted after each.

The binary search ends on the fastest band that is not too fast at mid-code. That band can need up to a whole band step of FINE above mid-code, here 103 codes (FINE 231), and the gear's overshoot while the coarse phase recovered the slipped cycles ran FINE into the rail.

The search already measures the next band up on its way, so it now keeps whichever of the two has the count nearer 256. The same start picks the faster band at FINE 110 and reaches tracking after 4803 cycles.
