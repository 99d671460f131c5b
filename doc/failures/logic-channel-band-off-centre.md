# Start-up ended a band away from mid-FINE

A cold start at 18.6875 in the logic testbench, on a ring whose band steps alternate between 150 and 70 MHz, reached tracking in band 10 with FINE at 209, while band 11 puts the channel at FINE 94. Tracking never moves BAND, so FINE at 209 leaves 46 codes for the ring's drift on the fast side.

Band search runs at N = 18 and found band 9, and training at 18 + 33/64 chose band 10, the band nearest mid-FINE there. The last switch of start-up then stayed in band 10, because it moved BAND only when the predicted FINE left 32 to 224 codes.

The last switch of start-up now walks toward mid-FINE and keeps each step that brings FINE nearer, tested on the adder before the step is taken. The same start now ends in band 11 with FINE at 94. The cold start at 18.03125 moved from band 10 (FINE near 83) to band 9 (near 167). Switches in tracking keep their old walk (see the note on the relock of a centred switch).
