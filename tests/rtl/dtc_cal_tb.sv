// Testbench for dtc_cal
`timescale 1ps/1fs

module dtc_cal_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              enable = 1'b0;
    logic              training = 1'b0;
    logic              clear = 1'b0;
    logic              load = 1'b0;
    logic [19:0]       load_gain = '0;
    logic signed [5:0] error = '0;
    logic [15:0]       residue = '0;
    logic [15:0]       fraction = 16'h8400;
    logic [2:0]        mu_shift = 3'd0;
    logic [18:0]       gain;
    logic              cal_fail;

    dtc_cal #(.GAIN_RESET(19'd179200)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .training(training),
        .clear(clear),
        .load(load),
        .load_gain(load_gain),
        .error(error),
        .residue(residue),
        .fraction(fraction),
        .mu_shift(mu_shift),
        .gain(gain),
        .cal_fail(cal_fail)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    // Inputs for edge c are set at the falling edge before it.
    task automatic edge_with(input logic signed [5:0] value, input logic [15:0] r);
        @(negedge clk);
        error   = value;
        residue = r;
        @(posedge clk);
        #1;
    endtask

    // Push the residues of three edges with no error, so the next update pairs with a known one
    task automatic prime(input logic [15:0] r);
        for (int k = 0; k < 3; k++)
            edge_with(6'sd0, r);
    endtask

    // Change of the gain (in 1/256 code) over one update with the given error and residue
    task automatic one_update(input logic signed [5:0] value, input logic [15:0] r, output int moved);
        logic [18:0] start_gain;
        prime(r);
        start_gain = gain;
        edge_with(value, r);
        moved = int'(gain) - int'(start_gain);
    endtask

    logic [15:0]       residues [12];
    logic signed [5:0] errors [12];
    logic [18:0]       previous;
    int                change;

    initial begin
        #100;
        rst_n = 1'b0;
        #100;

        // The calibration resets on a clock edge.
        start_case("dtc_cal reset holds the preset gain and no failure");
        @(negedge clk);
        expect_true(gain == 19'd179200 && !cal_fail, $sformatf("gain %0d cal_fail %0d", gain, cal_fail));
        end_case();

        @(negedge clk);
        rst_n = 1'b1;

        start_case("dtc_cal disabled leaves the gain alone");
        for (int k = 0; k < 10; k++)
            edge_with(6'sd5, 16'h1000);
        expect_true(gain == 19'd179200, $sformatf("gain %0d", gain));
        end_case();

        // Known answers in 1/256 code: (r_mean - r) * 2^-mu_shift, r_mean = 1/2 - lsb(fraction)/2
        start_case("dtc_cal step is sign(e) * (r_mean - r) * 2^-mu_shift with r_mean from the fraction");
        enable = 1'b1;
        fraction = 16'h8000;
        one_update(6'sd3, 16'h1000, change);
        expect_true(change == 48, $sformatf("f 1/2, r 1/16, mu 1: change %0d, expected 48", change));
        mu_shift = 3'd2;
        one_update(6'sd1, 16'h1000, change);
        expect_true(change == 12, $sformatf("f 1/2, r 1/16, mu 1/4: change %0d, expected 12", change));
        one_update(-6'sd16, 16'h1000, change);
        expect_true(change == -12, $sformatf("negative error: change %0d, expected -12", change));
        mu_shift = 3'd0;
        fraction = 16'h8400;
        one_update(6'sd2, 16'hc000, change);
        expect_true(change == -66, $sformatf("f 33/64, r 3/4: change %0d, expected -66", change));
        mu_shift = 3'd1;
        one_update(-6'sd2, 16'hc000, change);
        expect_true(change == 33, $sformatf("f 33/64, r 3/4, mu 1/2: change %0d, expected 33", change));
        mu_shift = 3'd0;
        fraction = 16'h0800;
        one_update(6'sd5, 16'h0000, change);
        expect_true(change == 124, $sformatf("f 1/32, r 0: change %0d, expected 124", change));
        one_update(6'sd5, 16'hfc00, change);
        expect_true(change == -128, $sformatf("f 1/32, r 63/64: change %0d, expected -128", change));
        one_update(6'sd0, 16'h0000, change);
        expect_true(change == 0, $sformatf("zero error: change %0d", change));
        end_case();

        // The residues alternate between two unequal values in both orders, so an update paired
        // with the wrong edge moves the gain the other way.
        start_case("dtc_cal pairs each error with the residue three edges before it");
        fraction = 16'h8000;
        residues = '{16'h1000, 16'hc000, 16'hc000, 16'h1000, 16'h4000, 16'he000,
                     16'he000, 16'h4000, 16'h8000, 16'h2000, 16'hf000, 16'h0000};
        errors   = '{6'sd3, -6'sd2, 6'sd16, 6'sd1, -6'sd16, 6'sd0,
                     6'sd7, -6'sd1, 6'sd2, 6'sd2, -6'sd5, 6'sd9};
        for (int k = 0; k < 3; k++)
            edge_with(6'sd0, residues[k]);
        for (int k = 3; k < 12; k++) begin
            int expected;
            previous = gain;
            edge_with(errors[k], residues[k]);
            change   = int'(gain) - int'(previous);
            expected = (64 - int'(residues[k - 3]) / 256) * ((errors[k] > 0) ? 1 : (errors[k] < 0) ? -1 : 0);
            expect_true(change == expected, $sformatf("edge %0d change %0d, expected %0d", k, change, expected));
        end
        end_case();

        start_case("dtc_cal a late error at small residue raises the gain and at large residue lowers it");
        prime(16'h2000);
        previous = gain;
        for (int k = 0; k < 40; k++)
            edge_with(6'sd4, 16'h2000);
        expect_true(gain > previous, $sformatf("r 1/8: gain %0d from %0d", gain, previous));
        prime(16'he000);
        previous = gain;
        for (int k = 0; k < 40; k++)
            edge_with(6'sd4, 16'he000);
        expect_true(gain < previous, $sformatf("r 7/8: gain %0d from %0d", gain, previous));
        end_case();

        // From here on r_mean is 31/64, so an update at r = 0 moves the gain by 124
        fraction = 16'h0800;

        start_case("dtc_cal loads a rescaled gain");
        enable = 1'b0;
        @(negedge clk);
        load      = 1'b1;
        load_gain = 20'd150000;
        @(negedge clk);
        load = 1'b0;
        expect_true(gain == 19'd150000 && !cal_fail, $sformatf("gain %0d cal_fail %0d", gain, cal_fail));
        end_case();

        start_case("dtc_cal a gain pushed past 1023 codes raises cal_fail and holds the last gain");
        @(negedge clk);
        load      = 1'b1;
        load_gain = 20'd261500;
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b1;
        prime(16'h0000);
        for (int k = 0; k < 20; k++)
            edge_with(6'sd8, 16'h0000);
        expect_true(cal_fail && gain <= 19'd261888 && gain > 19'd261700,
                    $sformatf("cal_fail %0d gain %0d", cal_fail, gain));
        previous = gain;
        for (int k = 0; k < 20; k++)
            edge_with(-6'sd8, 16'h0000);
        expect_true(cal_fail && gain == previous, $sformatf("gain moved to %0d after the failure", gain));
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        expect_true(!cal_fail, "clear leaves cal_fail set");
        end_case();

        start_case("dtc_cal a training runs with cal_fail set and, ending clean, clears it");
        @(negedge clk);
        error     = '0;
        load      = 1'b1;
        load_gain = 20'd261800;
        @(negedge clk);
        load = 1'b0;
        prime(16'h0000);
        edge_with(6'sd8, 16'h0000);
        expect_true(cal_fail, "no failure to start from");
        previous = gain;
        @(negedge clk);
        error    = '0;
        training = 1'b1;
        prime(16'h0000);
        for (int k = 0; k < 20; k++)
            edge_with(-6'sd8, 16'h0000);
        expect_true(int'(gain) == int'(previous) - 20 * 124,
                    $sformatf("training moved the gain from %0d to %0d", previous, gain));
        expect_true(cal_fail, "cal_fail cleared before the training ended");
        @(negedge clk);
        training = 1'b0;
        @(posedge clk);
        #1;
        @(posedge clk);
        #1;
        expect_true(!cal_fail, "a clean training left cal_fail set");
        end_case();

        start_case("dtc_cal an update out of range in training holds the gain and keeps cal_fail after it");
        @(negedge clk);
        error     = '0;
        load      = 1'b1;
        load_gain = 20'd261800;
        @(negedge clk);
        load     = 1'b0;
        training = 1'b1;
        prime(16'h0000);
        edge_with(6'sd8, 16'h0000);
        expect_true(cal_fail && gain == 19'd261800, $sformatf("cal_fail %0d gain %0d", cal_fail, gain));
        for (int k = 0; k < 4; k++)
            edge_with(-6'sd8, 16'h0000);
        expect_true(int'(gain) == 261800 - 4 * 124, $sformatf("training stopped at the failure, gain %0d", gain));
        @(negedge clk);
        training = 1'b0;
        for (int k = 0; k < 4; k++)
            edge_with(-6'sd8, 16'h0000);
        expect_true(cal_fail && int'(gain) == 261800 - 4 * 124,
                    $sformatf("after the training cal_fail %0d gain %0d", cal_fail, gain));
        @(negedge clk);
        error    = '0;
        training = 1'b1;
        for (int k = 0; k < 4; k++)
            edge_with(6'sd0, 16'h0000);
        @(negedge clk);
        training = 1'b0;
        @(posedge clk);
        #1;
        @(posedge clk);
        #1;
        expect_true(!cal_fail, "a later clean training left cal_fail set");
        end_case();

        start_case("dtc_cal holds while enable is low, in training too");
        enable   = 1'b0;
        training = 1'b1;
        previous = gain;
        for (int k = 0; k < 8; k++)
            edge_with(6'sd8, 16'h0000);
        expect_true(gain == previous, $sformatf("gain moved from %0d to %0d", previous, gain));
        @(negedge clk);
        training = 1'b0;
        end_case();

        start_case("dtc_cal a loaded gain beyond the code range clamps and fails");
        enable = 1'b0;
        @(negedge clk);
        load      = 1'b1;
        load_gain = 20'd300000;
        @(negedge clk);
        load = 1'b0;
        expect_true(cal_fail && gain == 19'd261888, $sformatf("cal_fail %0d gain %0d", cal_fail, gain));
        end_case();

        start_case("dtc_cal a gain driven below zero fails rather than wrapping");
        @(negedge clk);
        clear = 1'b1;
        load      = 1'b1;
        load_gain = 20'd100;
        @(negedge clk);
        clear = 1'b0;
        load  = 1'b0;
        enable = 1'b1;
        prime(16'h0000);
        for (int k = 0; k < 5; k++)
            edge_with(-6'sd8, 16'h0000);
        expect_true(cal_fail && gain == 19'd100, $sformatf("cal_fail %0d gain %0d", cal_fail, gain));
        end_case();

        $display("dtc_cal_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
