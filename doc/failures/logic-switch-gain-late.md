# The first code after a switch used the old DTC gain

Two switches into fractional mode in `rxpll_logic_tb` (Icarus) preloaded a residue that did not match the held code. From 18.0 to 18.5 the preload was 17172 against 18479, and from 16.0 to 19.2 it was 38682 against 43157, whose ratio to the right value is the 16/19.2 of the gain rescale.

The sequencer's gain load is a register, and it was set in the step just before the switch, so `dtc_cal` took the new gain on the switch edge itself. The first fractional code was computed with the old gain while the residue had been worked out for the new one. FINE and the settling pulse were a cycle late for the same reason, so FINE landed one cycle after BAND.

The gain load is now issued two edges before the switch, and the FINE load and the settling pulse one edge before, so the new gain is in place for the first code and FINE changes on the same edge as BAND. Every preload in the testbench now matches 1 − code/gain within one LSB.
