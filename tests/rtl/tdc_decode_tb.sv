// Testbench for tdc_decode, with stop_counter feeding its STOP count
`timescale 1ps/1fs

module tdc_decode_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              stop = 1'b0;
    logic [31:0]       q = '0;
    logic              sq = 1'b1;
    logic              coarse = 1'b0;
    logic              coarse_clear = 1'b0;
    logic [3:0]        stop_count;
    logic [3:0]        stops;
    logic [31:0]       thermometer;
    logic signed [5:0] error;
    logic              stop_missing;
    logic              forced;

    stop_counter counter (
        .stop(stop),
        .clk(clk),
        .rst_n(rst_n),
        .count(stop_count)
    );

    tdc_decode dut (
        .clk(clk),
        .rst_n(rst_n),
        .q(q),
        .sq(sq),
        .stop_count(stop_count),
        .coarse(coarse),
        .coarse_clear(coarse_clear),
        .thermometer(thermometer),
        .stops(stops),
        .error(error),
        .forced(forced),
        .stop_missing(stop_missing)
    );

    // REF rises at 4 ns steps and CKL 2 ns later
    always #2000 clk = ~clk;

    `include "case_report.svh"

    // Latch i = 8c + k has threshold 4k + c
    function automatic logic [31:0] to_matrix(input logic [31:0] ordered);
        logic [31:0] matrix;
        for (int t = 0; t < 32; t++)
            matrix[8 * (t % 4) + t / 4] = ordered[t];
        return matrix;
    endfunction

    function automatic logic [31:0] ones_below(input int count);
        logic [31:0] code;
        for (int t = 0; t < 32; t++)
            code[t] = (t < count);
        return code;
    endfunction

    // Apply a latch word at the REF edge and read the decode after the second CKL edge, where it
    // lines up with the STOP count.
    task automatic sample(input logic [31:0] word);
        @(negedge clk);
        q = word;
        @(posedge clk);
        @(posedge clk);
        #1;
    endtask

    // Planned cycles for the coarse phase: STOP pulses in each REF cycle and the SQ level at CKL.
    // The decode of cycle k shows after CKL edge k+1, so it is read one cycle later.
    int                plan_stops [64];
    bit                plan_sq [64];
    logic signed [5:0] decoded [64];

    bit overrode [64];

    task automatic run_plan(input int cycles);
        for (int k = 0; k <= cycles; k++) begin
            @(negedge clk);
            q  = to_matrix(ones_below(20));
            sq = (k < cycles) ? plan_sq[k] : 1'b1;
            if (k == cycles || plan_stops[k] > 0) begin
                #300 stop = 1'b1;
                #200 stop = 1'b0;
                if (k < cycles && plan_stops[k] > 1) begin
                    #200 stop = 1'b1;
                    #200 stop = 1'b0;
                end
            end
            @(posedge clk);
            #1;
            if (k > 0) begin
                decoded[k - 1]  = error;
                overrode[k - 1] = forced;
            end
        end
    endtask

    task automatic plan_normal(input int cycles);
        for (int k = 0; k < cycles; k++) begin
            plan_stops[k] = 1;
            plan_sq[k]    = 1'b1;
        end
    endtask

    // STOP driver
    // STOP follows each REF edge by 0.3 ns while enabled, except in the skipped cycles.
    int ref_index = 0;
    bit stop_enabled = 1'b0;

    function automatic bit skipped(input int index);
        return (index % 37 == 5) || (index % 37 == 6) || (index % 53 == 20);
    endfunction

    always @(negedge clk) begin
        ref_index = ref_index + 1;
        if (stop_enabled && !skipped(ref_index)) begin
            #300 stop = 1'b1;
            #500 stop = 1'b0;
        end
    end

    logic [31:0] code;
    int          flagged;

    initial begin
        #100;
        rst_n = 1'b0;
        #100;

        start_case("tdc_decode reset gives the mid code and no error");
        expect_true(error == 6'sd0 && thermometer == 32'h0000_ffff,
                    $sformatf("error %0d thermometer %h", error, thermometer));
        end_case();

        @(negedge clk);
        rst_n = 1'b1;

        start_case("tdc_decode all ones give +16");
        sample('1);
        expect_true(error == 6'sd16, $sformatf("error %0d", error));
        end_case();

        start_case("tdc_decode all zeros give -16");
        sample('0);
        expect_true(error == -6'sd16, $sformatf("error %0d", error));
        end_case();

        start_case("tdc_decode exactly 16 ones give 0");
        sample(to_matrix(ones_below(16)));
        expect_true(error == 6'sd0, $sformatf("threshold order: error %0d", error));
        sample(32'h5555_5555);
        expect_true(error == 6'sd0, $sformatf("alternate latches: error %0d", error));
        sample(32'hffff_0000);
        expect_true(error == 6'sd0, $sformatf("upper half: error %0d", error));
        end_case();

        start_case("tdc_decode every thermometer code 0..32 arriving in matrix order");
        for (int n = 0; n <= 32; n++) begin
            sample(to_matrix(ones_below(n)));
            expect_true(error == 6'(n - 16) && thermometer == ones_below(n),
                        $sformatf("n %0d error %0d thermometer %h", n, error, thermometer));
        end
        end_case();

        start_case("tdc_decode reorders each latch to its threshold");
        for (int i = 0; i < 32; i++) begin
            sample(32'd1 << i);
            expect_true(thermometer == 32'd1 << (4 * (i % 8) + i / 8),
                        $sformatf("latch %0d gives thermometer %h", i, thermometer));
        end
        sample(32'h0000_0100);
        expect_true(thermometer == 32'h0000_0002, "latch 8 (c 1, k 0) must be threshold 1");
        sample(32'h0000_0002);
        expect_true(thermometer == 32'h0000_0010, "latch 1 (c 0, k 1) must be threshold 4");
        end_case();

        start_case("tdc_decode bubbles near the edge keep the count");
        for (int n = 3; n <= 29; n++) begin
            code = ones_below(n);
            code[n - 1] = 1'b0;
            code[n] = 1'b1;
            sample(to_matrix(code));
            expect_true(error == 6'(n - 16), $sformatf("one swap at %0d: error %0d", n, error));

            code = ones_below(n);
            code[n - 2] = 1'b0;
            code[n + 1] = 1'b1;
            sample(to_matrix(code));
            expect_true(error == 6'(n - 16), $sformatf("wide swap at %0d: error %0d", n, error));

            code = ones_below(n);
            code[n - 1] = 1'b0;
            code[n - 3] = 1'b0;
            code[n] = 1'b1;
            code[n + 2] = 1'b1;
            sample(to_matrix(code));
            expect_true(error == 6'(n - 16), $sformatf("two bubbles at %0d: error %0d", n, error));
        end
        end_case();

        // A lone latch out of sequence moves the count by one step, halfway between the
        // first-zero and last-one readings.
        start_case("tdc_decode a stray one above the edge adds one step");
        code = ones_below(10);
        code[12] = 1'b1;
        sample(to_matrix(code));
        expect_true(error == -6'sd5, $sformatf("error %0d", error));
        end_case();

        // The flag shown after CKL m+1 belongs to the sample taken at CKL m, whose STOP
        // followed REF edge m.
        start_case("tdc_decode flags exactly the cycles whose STOP was never captured");
        stop_enabled = 1'b1;
        repeat (3) @(posedge clk);
        flagged = 0;
        for (int k = 0; k < 400; k++) begin
            @(posedge clk);
            #1;
            if (stop_missing)
                flagged++;
            expect_true(stop_missing == skipped(ref_index - 1),
                        $sformatf("REF edge %0d flag %0d", ref_index - 1, stop_missing));
        end
        expect_true(flagged >= 20, $sformatf("only %0d cycles flagged", flagged));
        end_case();

        stop_enabled = 1'b0;
        repeat (4) @(posedge clk);

        start_case("tdc_decode coarse phase passes the TDC while every cycle has one captured STOP");
        plan_normal(20);
        run_plan(4);
        coarse = 1'b1;
        run_plan(20);
        for (int k = 0; k < 20; k++)
            expect_true(decoded[k] == 6'sd4 && !overrode[k], $sformatf("cycle %0d error %0d forced %0d", k,
                                                                      decoded[k], overrode[k]));
        end_case();

        start_case("tdc_decode coarse phase: a missing STOP reads late until an extra one makes it up");
        plan_normal(20);
        plan_stops[5]  = 0;
        plan_stops[12] = 2;
        run_plan(20);
        for (int k = 0; k < 20; k++)
            expect_true(decoded[k] == ((k >= 5 && k < 12) ? 6'sd16 : 6'sd4) && overrode[k] == (k >= 5 && k < 12),
                        $sformatf("cycle %0d error %0d forced %0d", k, decoded[k], overrode[k]));
        end_case();

        start_case("tdc_decode coarse phase: an extra STOP reads early until a missing one pays it back");
        plan_normal(20);
        plan_stops[4]  = 2;
        plan_stops[9]  = 0;
        run_plan(20);
        for (int k = 0; k < 20; k++)
            expect_true(decoded[k] == ((k >= 4 && k <= 9) ? -6'sd16 : 6'sd4),
                        $sformatf("cycle %0d error %0d", k, decoded[k]));
        end_case();

        start_case("tdc_decode coarse phase: a STOP counted but not captured (clear window) reads early");
        plan_normal(20);
        plan_sq[7]  = 1'b0;
        plan_sq[8]  = 1'b0;
        plan_sq[15] = 1'b0;
        run_plan(20);
        for (int k = 0; k < 20; k++)
            expect_true(decoded[k] == ((k == 7 || k == 8 || k == 15) ? -6'sd16 : 6'sd4)
                        && overrode[k] == (k == 7 || k == 8 || k == 15),
                        $sformatf("cycle %0d error %0d forced %0d", k, decoded[k], overrode[k]));
        end_case();

        start_case("tdc_decode without coarse phase the TDC reads through slips and the clear window");
        coarse = 1'b0;
        plan_normal(20);
        plan_stops[5] = 0;
        plan_sq[9]    = 1'b0;
        plan_stops[12] = 2;
        run_plan(20);
        for (int k = 0; k < 20; k++)
            expect_true(decoded[k] == 6'sd4 && !overrode[k], $sformatf("cycle %0d error %0d forced %0d", k,
                                                                      decoded[k], overrode[k]));
        end_case();

        start_case("tdc_decode coarse_clear restarts the cycle difference at zero");
        coarse = 1'b1;
        plan_normal(20);
        plan_stops[3] = 0;
        run_plan(10);
        expect_true(decoded[8] == 6'sd16, $sformatf("before the clear error %0d", decoded[8]));
        coarse_clear = 1'b1;
        plan_normal(20);
        run_plan(1);
        coarse_clear = 1'b0;
        run_plan(10);
        for (int k = 0; k < 10; k++)
            expect_true(decoded[k] == 6'sd4, $sformatf("cycle %0d after the clear error %0d", k, decoded[k]));
        end_case();

        $display("tdc_decode_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
