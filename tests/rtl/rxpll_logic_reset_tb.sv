// Reset test of rxpll_logic: every output bit must be 0 or 1 during and after reset
`timescale 1ps/1fs

module rxpll_logic_reset_tb;

    logic        ckl = 1'b0;
    logic        rst_n = 1'b1;
    logic        stop = 1'b0;
    logic        sq = 1'b0;
    logic [31:0] q = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic [9:0]  dtc_code;
    logic [2:0]  p;
    logic        bypass;
    logic        enb;
    logic        lock;
    logic        loss_of_lock;
    logic        cal_fail;

    rxpll_logic dut (
        .ckl(ckl),
        .rst_n(rst_n),
        .stop(stop),
        .sq(sq),
        .q(q),
        .psel(1'b0),
        .penable(1'b0),
        .pwrite(1'b0),
        .paddr(8'd0),
        .pwdata(32'd0),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .band(band),
        .fine(fine),
        .dtc_code(dtc_code),
        .p(p),
        .bypass(bypass),
        .enb(enb),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail)
    );

    always #2000 ckl = ~ckl;

    // Bit by bit, because Icarus misreads $isunknown on concatenations wider than 32 bits
    localparam int WIDTH = 32 + 2 + 5 + 8 + 10 + 3 + 5;

    logic [WIDTH-1:0] outputs;
    int               unknowns = 0;
    int               samples = 0;

    assign outputs = {prdata, pready, pslverr, band, fine, dtc_code, p, bypass, enb, lock, loss_of_lock, cal_fail};

    task automatic sample();
        samples++;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    // Reset is asserted before the first CKL edge and held for four cycles, then the logic
    // idles for sixteen cycles with STOP running.
    initial begin
        #100;
        rst_n = 1'b0;
        repeat (4) begin
            @(negedge ckl);
            sample();
        end
        rst_n = 1'b1;
        repeat (16) begin
            @(negedge ckl);
            #300 stop = 1'b1;
            #500 stop = 1'b0;
            sample();
        end
        if (samples != 20)
            $display("FAIL only %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns == 0)
            $display("PASS rxpll_logic every output known during and after reset");
        else
            $display("FAIL rxpll_logic %0d unknown output bits in %0d samples", unknowns, samples);
        $display("rxpll_logic_reset_tb: %0d passed, %0d failed", (unknowns == 0) ? 1 : 0, (unknowns == 0) ? 0 : 1);
        $finish;
    end

endmodule
