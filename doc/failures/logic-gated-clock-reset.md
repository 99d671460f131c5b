# Registers kept zero in Verilator behind their clock gate

With the registers on a gated clock, `rxpll_logic_tb` in Verilator read an FCW of 0 after reset and then failed every case that needs the presets, while Icarus passed.

Verilator starts every flop at zero, so the output of the reset synchroniser never falls and the asynchronous reset never fires. The flops were only reset by a clock edge with reset low, and the register clock ticked only for a bus access, so it never ticked during reset.

Both clock gates now also enable while reset is low. The reset test still counts 0 unknown outputs, and the testbenches pass in both simulators.
