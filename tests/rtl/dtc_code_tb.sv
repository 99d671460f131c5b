// Testbench for dtc_code
`timescale 1ps/1fs

module dtc_code_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [18:0] gain = 19'd179200;
    logic [15:0] residue = '0;
    logic        hold = 1'b0;
    logic [9:0]  code;

    // 700.25 codes a period
    dtc_code #(.GAIN_RESET(19'd179264)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .hold(hold),
        .gain(gain),
        .residue(residue),
        .code(code)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    logic [31:0] seed = 32'd2024;

    function automatic logic [31:0] next_random();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed;
    endfunction

    task automatic apply(input logic [18:0] gain_word, input logic [15:0] residue_word);
        @(negedge clk);
        gain    = gain_word;
        residue = residue_word;
        @(posedge clk);
        #1;
    endtask

    // Ideal code, gain * (1 - r) in real arithmetic
    function automatic real ideal(input logic [18:0] gain_word, input logic [15:0] residue_word);
        return (real'(gain_word) / 256.0) * (1.0 - real'(residue_word) / 65536.0);
    endfunction

    logic [18:0] gains [4];
    logic [15:0] residues [5];
    int          expected [5];
    real         target;

    initial begin
        #100;
        rst_n = 1'b0;
        #100;

        start_case("dtc_code reset gives the preset gain times 1");
        expect_true(code == 10'd700, $sformatf("code %0d", code));
        end_case();

        @(negedge clk);
        rst_n = 1'b1;

        // gain 700: r 0, 1/4, 1/2, 3/4 and the largest residue
        start_case("dtc_code gain 700 gives 700, 525, 350, 175, 0 (gain * (1 - r), never gain * r)");
        residues = '{16'h0000, 16'h4000, 16'h8000, 16'hc000, 16'hffff};
        expected = '{700, 525, 350, 175, 0};
        for (int i = 0; i < 5; i++) begin
            apply(19'd179200, residues[i]);
            expect_true(int'(code) == expected[i],
                        $sformatf("r %h code %0d expected %0d", residues[i], code, expected[i]));
        end
        end_case();

        start_case("dtc_code saturates at 1023, holds it for a gain of 1024 codes or more, and stays at 0 for gain 0");
        apply(19'd261888, 16'h0000);
        expect_true(code == 10'd1023, $sformatf("gain 1023 r 0 code %0d", code));
        apply(19'd261888, 16'h8000);
        expect_true(code == 10'd512, $sformatf("gain 1023 r 1/2 code %0d", code));
        apply(19'd384000, 16'h4000);
        expect_true(code == 10'd1023, $sformatf("gain 1500 r 1/4 code %0d", code));
        apply(19'd384000, 16'h8000);
        expect_true(code == 10'd1023, $sformatf("gain 1500 r 1/2 code %0d", code));
        apply(19'h7ffff, 16'h0001);
        expect_true(code == 10'd1023, $sformatf("largest gain code %0d", code));
        apply(19'd0, 16'h4000);
        expect_true(code == 10'd0, $sformatf("gain 0 code %0d", code));
        end_case();

        // Gains in quarter codes and residues in steps of 1/2048 pass the 12-bit operands unrounded
        start_case("dtc_code rounds gain * (1 - r) to the nearest code where its operands are exact");
        for (int i = 0; i < 1000; i++) begin
            logic [18:0] gain_word;
            logic [15:0] residue_word;
            gain_word    = 19'((32'd51200 + next_random() % 32'd210000) & ~32'h3f);
            residue_word = 16'(next_random() >> 8) & 16'hffe0;
            apply(gain_word, residue_word);
            target = ideal(gain_word, residue_word);
            expect_true(real'(code) - target <= 0.5 && target - real'(code) <= 0.5,
                        $sformatf("gain %0d r %h code %0d ideal %f", gain_word, residue_word, code, target));
        end
        end_case();

        // Rounding each operand to 12 bits moves the product by at most 1/8 + 1/4 code
        start_case("dtc_code stays within 7/8 code of gain * (1 - r) over random gains and residues");
        gains = '{19'd76800, 19'd179200, 19'd230451, 19'd261880};
        for (int i = 0; i < 2000; i++) begin
            logic [18:0] gain_word;
            logic [15:0] residue_word;
            gain_word    = (i < 400) ? gains[i % 4] : 19'(19'd51200 + next_random() % 32'd210000);
            residue_word = 16'(next_random() >> 8);
            apply(gain_word, residue_word);
            target = ideal(gain_word, residue_word);
            if (target > 1023.5)
                expect_true(code == 10'd1023, $sformatf("gain %0d r %h code %0d", gain_word, residue_word, code));
            else
                expect_true(real'(code) - target <= 0.875 && target - real'(code) <= 0.875,
                            $sformatf("gain %0d r %h code %0d ideal %f", gain_word, residue_word, code, target));
        end
        end_case();

        start_case("dtc_code is registered, changing only at the CKL edge");
        apply(19'd179200, 16'h0000);
        @(negedge clk);
        residue = 16'h8000;
        #1000;
        expect_true(code == 10'd700, $sformatf("code %0d before the edge", code));
        @(posedge clk);
        #1;
        expect_true(code == 10'd350, $sformatf("code %0d after the edge", code));
        end_case();

        start_case("dtc_code hold keeps the code while gain and residue move");
        apply(19'd179200, 16'h4000);
        @(negedge clk);
        hold = 1'b1;
        for (int i = 0; i < 8; i++) begin
            apply(19'(19'd120000 + 19'(i) * 19'd9000), 16'(i * 8000));
            expect_true(code == 10'd525, $sformatf("held code %0d", code));
        end
        @(negedge clk);
        hold = 1'b0;
        apply(19'd179200, 16'h8000);
        expect_true(code == 10'd350, $sformatf("code %0d after the hold", code));
        end_case();

        $display("dtc_code_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
