# Loop-gain measurement came out negative

The first cold start in `rxpll_logic_tb` (Icarus, `tests/rtl/run.sh test`, behavioural loop with 1.3 MHz a FINE code) measured a loop gain of 63960 in u4.12, which is −0.385 steps per code. The scaling step saw a gain below zero and kept the preset α and β.

The measurement added the error change over the +4-code half of each trial and subtracted the change over the −4-code half, as if a higher FINE raised the error. A higher FINE makes the DCO faster, so STOP comes earlier and the error falls.

The two halves now enter with the opposite signs. The same cold start measures 0.385 against the model's 0.3852, and α is scaled from 0.200 to 0.150.
