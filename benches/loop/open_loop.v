// CKL for loop_top run as a second root in Icarus alone, with the loop held open.
`timescale 1ps/1fs

module loop_open_clock #(
    parameter real REF_DELAY_PS = 1000.0,
    parameter real REF_PERIOD_PS = 4000.0,
    parameter real CKL_DELAY_PS = 60.0,
    parameter integer CYCLES = 8
);

    reg ckl = 1'b0;

    // The transistor decks start from uic with CKL low, and refbuf lifts it within the first
    // picoseconds, so the logic sees one CKL edge before the first REF edge. It is copied here.
    initial begin
        force loop_top.ckl = ckl;
        force loop_top.stop_in = 1'b0;
        force loop_top.q = 32'h0000ffff;
        force loop_top.sq = 1'b1;
        #5 ckl = 1'b1;
        #(REF_DELAY_PS - 5.0 + CKL_DELAY_PS) ckl = 1'b0;
        repeat (CYCLES) begin
            #(REF_PERIOD_PS / 2) ckl = 1'b1;
            #(REF_PERIOD_PS / 2) ckl = 1'b0;
        end
        #(REF_PERIOD_PS / 2) $finish;
    end

endmodule
