// Testbench for frac_accum
`timescale 1ps/1fs

module frac_accum_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [20:0] fcw = 21'h124000;
    logic        preload = 1'b0;
    logic [15:0] preload_residue = '0;
    logic [2:0]  p;
    logic [15:0] residue;
    logic [15:0] residue_next;

    frac_accum #(.FCW_RESET(21'h124000)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .fcw(fcw),
        .preload(preload),
        .preload_residue(preload_residue),
        .p(p),
        .residue(residue),
        .residue_next(residue_next)
    );

    // CKL rises 2 ns after each REF edge
    always #2000 clk = ~clk;

    // Case bookkeeping
    `include "case_report.svh"

    task automatic step();
        @(posedge clk);
        #1;
    endtask

    task automatic restart(input logic [20:0] word);
        @(negedge clk);
        rst_n = 1'b0;
        fcw   = word;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Fixed-seed generator, the same in every simulator
    logic [31:0] seed = 32'd12345;

    function automatic logic [31:0] next_random();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed;
    endfunction

    logic [15:0] expected_residue [4];
    logic [2:0]  expected_p [4];
    logic [15:0] residues [6];
    logic [2:0]  moduli [6];
    logic [15:0] last_residue;
    logic [20:0] word;
    int          carries;

    initial begin
        // Reset
        // P resets at once and the residue on the first clock edge.
        start_case("frac_accum reset holds residue 0 and p = N - 16");
        #100;
        rst_n = 1'b0;
        #100;
        expect_true(p == 3'd2, $sformatf("p %0d before a clock edge", p));
        @(negedge clk);
        expect_true(residue == 16'h0000 && p == 3'd2,
                    $sformatf("residue %h p %0d", residue, p));
        end_case();

        // 18.25
        start_case("frac_accum FCW 18.25 gives N 18, 18, 18, 19 with residues 1/4, 1/2, 3/4, 0");
        expected_residue = '{16'h4000, 16'h8000, 16'hc000, 16'h0000};
        expected_p       = '{3'd2, 3'd2, 3'd2, 3'd3};
        restart(21'h124000);
        for (int k = 0; k < 16; k++) begin
            step();
            expect_true(residue == expected_residue[k % 4] && p == expected_p[k % 4],
                        $sformatf("edge %0d residue %h p %0d", k, residue, p));
        end
        end_case();

        // 19.2
        start_case("frac_accum FCW 19.2 gives N 19 four times then 20, 13107 carries in 65536");
        residues = '{16'h3333, 16'h6666, 16'h9999, 16'hcccc, 16'hffff, 16'h3332};
        moduli   = '{3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd4};
        restart(21'h133333);
        carries = 0;
        for (int k = 0; k < 65536; k++) begin
            step();
            if (k < 6)
                expect_true(residue == residues[k] && p == moduli[k],
                            $sformatf("edge %0d residue %h p %0d", k, residue, p));
            expect_true(p == 3'd3 || p == 3'd4, $sformatf("edge %0d p %0d", k, p));
            if (p == 3'd4)
                carries++;
        end
        expect_true(carries == 13107, $sformatf("%0d carries", carries));
        expect_true(residue == 16'h0000, $sformatf("final residue %h", residue));
        end_case();

        // Pairing
        // Every division must satisfy 65536 * N = FCW + r(previous) - r(this), which holds only
        // when p and the residue shown together come from the same step.
        start_case("frac_accum p and residue belong to the same division, random FCW");
        for (int trial = 0; trial < 8; trial++) begin
            word = {3'b100, 18'(next_random() % 32'h40000)};
            restart(word);
            last_residue = residue;
            for (int k = 0; k < 2000; k++) begin
                step();
                expect_true(32'(16 + p) * 32'd65536 == 32'(word) + 32'(last_residue) - 32'(residue),
                            $sformatf("FCW %h edge %0d p %0d residue %h previous %h",
                                      word, k, p, residue, last_residue));
                last_residue = residue;
            end
        end
        end_case();

        // Integer mode
        start_case("frac_accum fraction 0 holds the residue and p");
        restart(21'h124000);
        step();
        step();
        @(negedge clk);
        fcw = 21'h110000;
        for (int k = 0; k < 8; k++) begin
            step();
            expect_true(residue == 16'h8000 && p == 3'd1,
                        $sformatf("edge %0d residue %h p %0d", k, residue, p));
        end
        end_case();

        // Write timing
        start_case("frac_accum a new FCW sets p at the next edge");
        restart(21'h100000);
        step();
        expect_true(p == 3'd0, $sformatf("p %0d before the write", p));
        @(negedge clk);
        fcw = 21'h138000;
        #1000;
        expect_true(p == 3'd0, $sformatf("p %0d changed before the edge", p));
        step();
        expect_true(p == 3'd3 && residue == 16'h8000, $sformatf("p %0d residue %h", p, residue));
        step();
        expect_true(p == 3'd4 && residue == 16'h0000, $sformatf("p %0d residue %h", p, residue));
        end_case();

        // Next residue
        start_case("frac_accum residue_next before an edge is the residue after it");
        restart(21'h12_0800);
        for (int k = 0; k < 100; k++) begin
            @(negedge clk);
            last_residue = residue_next;
            step();
            expect_true(residue == last_residue, $sformatf("edge %0d residue %h next was %h", k, residue, last_residue));
        end
        end_case();

        // Preload
        start_case("frac_accum preload starts the sum from the preloaded residue");
        restart(21'h110000);
        step();
        @(negedge clk);
        fcw             = 21'h11_c000;
        preload         = 1'b1;
        preload_residue = 16'h6000;
        #1;
        expect_true(residue_next == 16'h2000, $sformatf("residue_next %h", residue_next));
        step();
        preload = 1'b0;
        expect_true(residue == 16'h2000 && p == 3'd2, $sformatf("first division residue %h p %0d", residue, p));
        step();
        expect_true(residue == 16'he000 && p == 3'd1, $sformatf("second division residue %h p %0d", residue, p));
        end_case();

        // Clamp
        start_case("frac_accum integer parts outside 16..19 keep p within 0..4");
        restart(21'h0f8000);
        for (int k = 0; k < 4; k++) begin
            step();
            expect_true(p <= 3'd1, $sformatf("FCW 15.5 p %0d", p));
        end
        restart(21'h1f8000);
        for (int k = 0; k < 4; k++) begin
            step();
            expect_true(p == 3'd3 || p == 3'd4, $sformatf("FCW 31.5 p %0d", p));
        end
        end_case();

        $display("frac_accum_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
