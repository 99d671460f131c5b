// Testbench for loop_filter
`timescale 1ps/1fs

module loop_filter_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              run = 1'b0;
    logic              gear = 1'b0;
    logic              downshift = 1'b0;
    logic              load = 1'b0;
    logic [23:0]       load_value = 24'h80_0000;
    logic signed [7:0] offset = '0;
    logic signed [5:0] error = '0;
    logic [15:0]       alpha = 16'd819;
    logic [15:0]       beta = 16'd197;
    logic [23:0]       integral;
    logic [23:0]       control;
    logic [7:0]        fine;

    loop_filter #(.FINE_RESET(24'h5a_0000)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .run(run),
        .gear(gear),
        .downshift(downshift),
        .load(load),
        .load_value(load_value),
        .offset(offset),
        .error(error),
        .alpha(alpha),
        .beta(beta),
        .integral(integral),
        .control(control),
        .fine(fine)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    // Inputs change at the REF edge and the filter moves at the next CKL edge.
    task automatic step(input logic signed [5:0] value);
        @(negedge clk);
        error = value;
        @(posedge clk);
        #1;
    endtask

    // Load the integrator and start from there.
    task automatic start_from(input logic [7:0] code);
        @(negedge clk);
        run        = 1'b0;
        load       = 1'b1;
        load_value = {code, 16'd0};
        error      = '0;
        @(posedge clk);
        @(negedge clk);
        load = 1'b0;
        run  = 1'b1;
    endtask

    // Mean FINE over a run with zero error, for a given integrator fraction
    task automatic check_dither(input logic [7:0] code, input logic [15:0] fraction,
                                input int cycles);
        longint sum;
        int     low;
        int     high;
        real    mean;
        real    target;
        start_from(code);
        alpha = 16'd0;
        beta  = fraction;
        step(6'sd1);
        expect_true(integral == {code, fraction}, $sformatf("integral %h", integral));
        sum  = 0;
        low  = 0;
        high = 0;
        for (int k = 0; k < cycles; k++) begin
            step(6'sd0);
            sum += longint'(fine);
            expect_true(int'(fine) >= int'(code) - 1 && int'(fine) <= int'(code) + 2,
                        $sformatf("fine %0d far from %0d", fine, code));
            if (fine == code)
                low++;
            if (fine == code + 8'd1)
                high++;
        end
        mean   = real'(sum) / real'(cycles);
        target = real'(code) + real'(fraction) / 65536.0;
        expect_true(mean - target < 0.001 && target - mean < 0.001,
                    $sformatf("mean %f target %f", mean, target));
        expect_true(low > 0 && high > 0,
                    $sformatf("fine stuck: %0d cycles at %0d, %0d at %0d", low, code, high, code + 1));
        $display("  mean FINE %.5f for %.5f over %0d cycles", mean, target, cycles);
        alpha = 16'd819;
        beta  = 16'd197;
    endtask

    localparam logic [23:0] TOP = 24'd255 << 16;

    logic [23:0] start;

    initial begin
        #100;
        rst_n = 1'b0;
        #100;

        // In the logic the sequencer loads the integrator throughout reset, which has no reset of its own.
        start_case("loop_filter reset sets FINE at once, and a load in reset fills the integrator");
        expect_true(fine == 8'd90, $sformatf("fine %0d before a clock edge", fine));
        load       = 1'b1;
        load_value = {8'd90, 16'd0};
        @(negedge clk);
        expect_true(integral == {8'd90, 16'd0} && control == {8'd90, 16'd0} && fine == 8'd90,
                    $sformatf("integral %h control %h fine %0d", integral, control, fine));
        end_case();

        load = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;

        start_case("loop_filter held and loading takes the preset and ignores the error");
        @(negedge clk);
        load       = 1'b1;
        load_value = {8'd77, 16'd0};
        error      = 6'sd16;
        repeat (3) @(posedge clk);
        #1;
        expect_true(integral == {8'd77, 16'd0} && control == {8'd77, 16'd0} && fine == 8'd77,
                    $sformatf("integral %h control %h fine %0d", integral, control, fine));
        @(negedge clk);
        load = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        expect_true(integral == {8'd77, 16'd0} && fine == 8'd77,
                    $sformatf("held integral %h fine %0d", integral, fine));
        error = '0;
        end_case();

        start_case("loop_filter held output is the integrator plus the offset in whole codes");
        @(negedge clk);
        offset = 8'sd4;
        @(posedge clk);
        #1;
        expect_true(integral == {8'd77, 16'd0} && control == {8'd81, 16'd0} && fine == 8'd81,
                    $sformatf("+4: integral %h control %h fine %0d", integral, control, fine));
        @(negedge clk);
        offset = -8'sd4;
        @(posedge clk);
        #1;
        expect_true(integral == {8'd77, 16'd0} && control == {8'd73, 16'd0} && fine == 8'd73,
                    $sformatf("-4: integral %h control %h fine %0d", integral, control, fine));
        @(negedge clk);
        offset = '0;
        end_case();

        // alpha 819 / 4096 and beta 197 / 65536, an error of 4 steps
        start_case("loop_filter proportional step is alpha * error and the integral slope beta * error");
        start_from(8'd128);
        start = {8'd128, 16'd0};
        for (int n = 1; n <= 50; n++) begin
            step(6'sd4);
            expect_true(integral == start + 24'(n * 4 * 197),
                        $sformatf("cycle %0d integral %h", n, integral));
            expect_true(control == integral + 24'(4 * 819 * 16),
                        $sformatf("cycle %0d control %h integral %h", n, control, integral));
        end
        start = integral;
        for (int n = 1; n <= 50; n++) begin
            step(-6'sd8);
            expect_true(integral == start - 24'(n * 8 * 197),
                        $sformatf("cycle %0d integral %h", n, integral));
            expect_true(control == integral - 24'(8 * 819 * 16),
                        $sformatf("cycle %0d control %h integral %h", n, control, integral));
        end
        step(6'sd0);
        expect_true(control == integral, "no proportional term at zero error");
        end_case();

        start_case("loop_filter gear multiplies alpha by 4 and beta by 16");
        start_from(8'd128);
        gear  = 1'b1;
        start = {8'd128, 16'd0};
        for (int n = 1; n <= 10; n++) begin
            step(-6'sd3);
            expect_true(integral == start - 24'(n * 3 * 197 * 16),
                        $sformatf("cycle %0d integral %h", n, integral));
            expect_true(control == integral - 24'(3 * 819 * 64),
                        $sformatf("cycle %0d control %h integral %h", n, control, integral));
        end
        gear = 1'b0;
        end_case();

        start_case("loop_filter downshift makes the gear x2 and x8, and does nothing without the gear");
        start_from(8'd128);
        gear      = 1'b1;
        downshift = 1'b1;
        start     = {8'd128, 16'd0};
        for (int n = 1; n <= 10; n++) begin
            step(6'sd5);
            expect_true(integral == start + 24'(n * 5 * 197 * 8),
                        $sformatf("cycle %0d integral %h", n, integral));
            expect_true(control == integral + 24'(5 * 819 * 32),
                        $sformatf("cycle %0d control %h integral %h", n, control, integral));
        end
        gear  = 1'b0;
        start = integral;
        for (int n = 1; n <= 10; n++) begin
            step(-6'sd5);
            expect_true(integral == start - 24'(n * 5 * 197),
                        $sformatf("cycle %0d integral %h", n, integral));
            expect_true(control == integral - 24'(5 * 819 * 16),
                        $sformatf("cycle %0d control %h integral %h", n, control, integral));
        end
        downshift = 1'b0;
        end_case();

        start_case("loop_filter clamps integrator, output and FINE at 255");
        start_from(8'd200);
        alpha = 16'd16384;
        beta  = 16'd32768;
        for (int n = 0; n < 20; n++) begin
            step(6'sd16);
            expect_true(integral <= TOP && control <= TOP, $sformatf("integral %h control %h", integral, control));
        end
        expect_true(integral == TOP && control == TOP && fine == 8'd255,
                    $sformatf("integral %h control %h fine %0d", integral, control, fine));
        for (int n = 0; n < 10; n++) begin
            step(6'sd16);
            expect_true(fine == 8'd255, $sformatf("fine %0d", fine));
        end
        end_case();

        start_case("loop_filter clamps integrator, output and FINE at 0");
        for (int n = 0; n < 40; n++) begin
            step(-6'sd16);
            expect_true(integral <= TOP && control <= TOP, $sformatf("integral %h control %h", integral, control));
        end
        expect_true(integral == 24'd0 && control == 24'd0 && fine == 8'd0,
                    $sformatf("integral %h control %h fine %0d", integral, control, fine));
        end_case();
        alpha = 16'd819;
        beta  = 16'd197;

        start_case("loop_filter dither averages FINE to the integrator value");
        check_dither(8'd100, 16'd19661, 4096);
        check_dither(8'd100, 16'd59392, 4096);
        check_dither(8'd37, 16'd32768, 4096);
        check_dither(8'd200, 16'd7, 65536);
        end_case();

        start_case("loop_filter a held fractional preset (u8.16) dithers FINE to its mean");
        @(negedge clk);
        run        = 1'b0;
        load       = 1'b1;
        load_value = 24'h86_4000;
        begin
            longint sum;
            sum = 0;
            repeat (2) @(posedge clk);
            for (int k = 0; k < 4096; k++) begin
                @(posedge clk);
                #1;
                sum += longint'(fine);
            end
            expect_true(sum == longint'(4096 * 134 + 1024), $sformatf("FINE sum %0d", sum));
        end
        load = 1'b0;
        end_case();

        $display("loop_filter_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
