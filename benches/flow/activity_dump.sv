// Register and port activity of rxpll_logic_tb's tracking window at 18.03125, for the flow's power
`timescale 1ps/1fs

module activity_dump;

    localparam int CYCLES = 1000;

    // The window is the tracking state that the cold start at 18.03125 reaches, which it holds
    // for 1000 cycles before its checks. Earlier cases track at other gains and channels, and the
    // one before it is still tracking when this case begins, so the window waits for the case by
    // its name, then for its cold start to leave tracking and come back.
    localparam string SPUR_CASE = "rxpll_logic cold start at 18.03125 with the reset DTC gain 58% high";

    initial begin
        @(posedge rxpll_logic_tb.ckl);
        while (rxpll_logic_tb.case_name != SPUR_CASE)
            @(posedge rxpll_logic_tb.ckl);
        while (rxpll_logic_tb.dut.state == 4'd9)
            @(posedge rxpll_logic_tb.ckl);
        while (rxpll_logic_tb.dut.state != 4'd9)
            @(posedge rxpll_logic_tb.ckl);
        @(posedge rxpll_logic_tb.ckl);
        $dumpfile("activity.vcd");
        $dumpvars(0, rxpll_logic_tb.dut);

        // Icarus dumps the words of an unpacked array only when named
        for (int word = 0; word < 3; word++) begin
            $dumpvars(0, rxpll_logic_tb.dut.calibration.paired[word]);
            $dumpvars(0, rxpll_logic_tb.dut.control.tuned[word]);
            $dumpvars(0, rxpll_logic_tb.dut.control.upper[word]);
        end
        repeat (CYCLES) @(posedge rxpll_logic_tb.ckl);
        $dumpoff;
        $display("activity window %0d cycles, from %0t to %0t", CYCLES, $time - CYCLES * 4000, $time);
        $finish;
    end

endmodule
