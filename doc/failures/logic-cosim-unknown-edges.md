# An adc_bridge with a dead band clocks the logic twice

The smoke deck tests/rtl/cosim_smoke.cir passes with `in_low=0.35 in_high=0.35`. With `in_low=0.25 in_high=0.45` and 100 ps CKL edges (`ngspice -b`, logic only, no corner) the accumulator stepped twice per reference cycle. At FCW 18.5 p stayed at 3 and the DTC code at 350 instead of alternating, FINE ran to 140, and the output edge check read -7.96 ns.

Between in_low and in_high the bridge outputs an unknown state, which d_cosim passes to Icarus as x. Verilog counts both 0 to x and x to 1 as rising edges, so every slow CKL edge clocked every flop twice.

Every adc_bridge that feeds rxpll_cosim must have in_low equal to in_high (half the supply). The wrapper header and the smoke deck say so next to the model line.
