# Negative errors drove the loop filter up

The first loop_filter run (`tests/rtl/run.sh test`, loop_filter_tb in Icarus, no corner) failed two cases. With an error of -8 steps the output sat about 11 codes above the integrator instead of 1.6 codes below it, and with -16 steps the output read 192 codes while the integrator sat at 0.

The proportional term was written as `enable ? (error * alpha) <<< 4 : '0`. The unsigned `'0` made the whole conditional unsigned, and in Verilog that reaches down into the operands, so the error was zero-extended and the multiply was unsigned.

The product now has its own signed net, and the mux picks between it and `28'sd0`. The step, slope and both clamp cases pass in Icarus and Verilator.
