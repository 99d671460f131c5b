// Testbench for serial_multiply, its products and its divisions
`timescale 1ps/1fs

module serial_multiply_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    // Wide unit for the products
    logic               start = 1'b0;
    logic signed [31:0] multiplicand = '0;
    logic signed [21:0] multiplier = '0;
    logic               busy;
    logic               done;
    logic signed [53:0] product;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [20:0]        wide_quotient;
    /* verilator lint_on UNUSEDSIGNAL */

    serial_multiply #(.WIDTH_A(32), .WIDTH_B(22), .QUOTIENT_WIDTH(21)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .divide(1'b0),
        .multiplicand(multiplicand),
        .multiplier(multiplier),
        .divisor('0),
        .busy(busy),
        .done(done),
        .product(product),
        .quotient(wide_quotient)
    );

    // The sequencer's unit for the quotients
    logic               divide_start = 1'b0;
    logic signed [19:0] divide_multiplicand = '0;
    logic signed [21:0] divide_multiplier = '0;
    logic [20:0]        divisor = '0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic               divide_busy;
    logic signed [41:0] divide_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               divide_done;
    logic [20:0]        quotient;

    serial_multiply #(.WIDTH_A(20), .WIDTH_B(22), .QUOTIENT_WIDTH(21)) divider (
        .clk(clk),
        .rst_n(rst_n),
        .start(divide_start),
        .divide(1'b1),
        .multiplicand(divide_multiplicand),
        .multiplier(divide_multiplier),
        .divisor(divisor),
        .busy(divide_busy),
        .done(divide_done),
        .product(divide_product),
        .quotient(quotient)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    logic [31:0] seed = 32'd4711;

    function automatic logic [31:0] next_random();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed;
    endfunction

    int cycles;

    // The operands change as soon as start has been taken, so a product that used them late fails.
    task automatic multiply(input logic signed [31:0] a, input logic signed [21:0] b);
        @(negedge clk);
        multiplicand = a;
        multiplier   = b;
        start        = 1'b1;
        @(negedge clk);
        start        = 1'b0;
        multiplicand = ~a;
        multiplier   = ~b;
        cycles = 0;
        while (!done && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // Quotient of a times b by d, with the divisor held and the factors changed after start
    task automatic divide(input logic [19:0] a, input logic [21:0] b, input logic [20:0] d);
        @(negedge clk);
        divide_multiplicand = $signed(a);
        divide_multiplier   = $signed(b);
        divisor             = d;
        divide_start        = 1'b1;
        @(negedge clk);
        divide_start        = 1'b0;
        divide_multiplicand = ~divide_multiplicand;
        divide_multiplier   = ~divide_multiplier;
        cycles = 0;
        while (!divide_done && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // Expected quotient, with the top bit standing for 2^20 and above
    function automatic logic [20:0] expected_quotient(input logic [19:0] a, input logic [21:0] b,
                                                      input logic [20:0] d);
        logic [63:0] exact;
        if (d == '0)
            return '1;
        exact = (64'(a) * 64'(b)) / 64'(d);
        return (exact >= 64'h10_0000) ? 21'h10_0000 : 21'(exact);
    endfunction

    logic signed [31:0] a;
    logic signed [21:0] b;
    logic signed [53:0] expected;
    logic [19:0]        top;
    logic [21:0]        factor;
    logic [20:0]        bottom;
    logic [20:0]        wanted;

    initial begin
        #100;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;

        start_case("serial_multiply exact products of every sign, 22 cycles each");
        multiply(32'sd1000, 22'sd3);
        expect_true(product == 54'sd3000 && cycles == 22, $sformatf("1000 * 3 = %0d in %0d", product, cycles));
        multiply(-32'sd1000, 22'sd3);
        expect_true(product == -54'sd3000, $sformatf("-1000 * 3 = %0d", product));
        multiply(32'sd1000, -22'sd3);
        expect_true(product == -54'sd3000, $sformatf("1000 * -3 = %0d", product));
        multiply(-32'sd1000, -22'sd3);
        expect_true(product == 54'sd3000, $sformatf("-1000 * -3 = %0d", product));
        multiply(32'sd12345, 22'sd0);
        expect_true(product == 54'sd0, $sformatf("12345 * 0 = %0d", product));
        end_case();

        start_case("serial_multiply extremes of both operands");
        multiply(32'sh8000_0000, 22'sh20_0000);
        expect_true(product == 54'sd4503599627370496, $sformatf("most negative squared %0d", product));
        multiply(32'sh7fff_ffff, 22'sh20_0000);
        expect_true(product == -54'sd4503599625273344, $sformatf("largest by most negative %0d", product));
        multiply(32'sh8000_0000, 22'sh1f_ffff);
        expect_true(product == -54'sd4503597479886848, $sformatf("most negative by largest %0d", product));
        end_case();

        start_case("serial_multiply gain rescale 700 * 18.5 and FINE slope 224 codes * -1/2");
        multiply(32'sd179200, 22'sh12_8000);
        expect_true(product == 54'sd217264947200, $sformatf("gain product %0d", product));
        multiply(32'sd224 <<< 16, -22'sh8000);
        expect_true((product >>> 16) == -54'sd7340032, $sformatf("FINE change %0d", product >>> 16));
        end_case();

        start_case("serial_multiply random operands against the simulator's product");
        for (int i = 0; i < 200; i++) begin
            a = $signed(next_random());
            b = $signed(22'(next_random()));
            multiply(a, b);
            expected = 54'(a) * 54'(b);
            expect_true(product == expected, $sformatf("%0d * %0d = %0d, not %0d", a, b, product, expected));
        end
        end_case();

        start_case("serial_multiply divisions: exact quotients in 22 + 21 cycles");
        divide(20'd1000, 22'd1, 21'd10);
        expect_true(quotient == 21'd100 && cycles == 43, $sformatf("1000 / 10 = %0d in %0d", quotient, cycles));
        divide(20'd7, 22'd1, 21'd2);
        expect_true(quotient == 21'd3, $sformatf("7 / 2 = %0d", quotient));
        divide(20'd2, 22'd1, 21'd7);
        expect_true(quotient == 21'd0, $sformatf("2 / 7 = %0d", quotient));
        divide(20'd1000, 22'd1000, 21'd1);
        expect_true(quotient == 21'd1000000, $sformatf("1000 * 1000 / 1 = %0d", quotient));
        end_case();

        start_case("serial_multiply divisions: gain rescale 700 * 18.5 / 16.5 and residue 476 * 2^24 / 118486");
        divide(20'd179200, 22'h12_8000, 21'h10_8000);
        expect_true(quotient == 21'd200921, $sformatf("gain %0d", quotient));
        divide(20'd476 << 4, 22'h10_0000, 21'd118486);
        expect_true(quotient == 21'd67399, $sformatf("ratio %0d", quotient));
        end_case();

        start_case("serial_multiply divisions: top bit set exactly from a quotient of 2^20");
        divide(20'h4_0000, 22'd12, 21'd3);
        expect_true(quotient == 21'h10_0000, $sformatf("2^20 gives %h", quotient));
        divide(20'h4_0000, 22'd12, 21'd4);
        expect_true(quotient == 21'h0c_0000, $sformatf("3 * 2^20 / 4 gives %h", quotient));
        divide(20'h4_0000, 22'd12, 21'd5);
        expect_true(quotient == 21'h09_9999, $sformatf("3 * 2^20 / 5 gives %h", quotient));
        divide(20'h7_ffff, 22'h1f_ffff, 21'd1);
        expect_true(quotient[20], $sformatf("largest product / 1 gives %h", quotient));
        divide(20'h7_ffff, 22'h1f_ffff, 21'h1f_ffff);
        expect_true(quotient == 21'h07_ffff, $sformatf("largest product / largest divisor gives %h", quotient));
        end_case();

        start_case("serial_multiply divisions: random operands against the simulator's division");
        for (int i = 0; i < 200; i++) begin
            top    = 20'(next_random()) & 20'h7_ffff;
            factor = 22'(next_random() >> 11);
            bottom = 21'(next_random() >> (next_random() % 21)) + 21'd1;
            wanted = expected_quotient(top, factor, bottom);
            divide(top, factor, bottom);
            if (wanted[20])
                expect_true(quotient[20], $sformatf("%0d * %0d / %0d over 2^20, %h", top, factor, bottom, quotient));
            else
                expect_true(quotient == wanted, $sformatf("%0d * %0d / %0d = %0d, not %0d", top, factor, bottom,
                                                          quotient, wanted));
        end
        end_case();

        start_case("serial_multiply divisions: a zero divisor gives all ones");
        divide(20'd1234, 22'd1, 21'd0);
        expect_true(quotient == '1, $sformatf("quotient %h", quotient));
        end_case();

        $display("serial_multiply_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
