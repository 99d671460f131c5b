// DTC code register, gain * (1 - r) rounded to the nearest code and held at 1023.
// The code written at CKL edge k is the one the DTC's own register takes at the next START, so it
// belongs to REF edge k+2 and uses the residue of the division that ends there. In integer mode
// the code is held, which keeps START where it was across a switch.
module dtc_code #(
    parameter logic [18:0] GAIN_RESET = 19'd179200
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic [18:0] gain,
    input  logic [15:0] residue,
    output logic [9:0]  code
);

    // Both operands are rounded to 12 bits, gain to u10.2 and (1 - r) to u1.11, so the product is
    // u11.13. Their rounding moves a code by at most 3/8 before the final rounding, and a gain of
    // 1024 codes or more holds the code at 1023.
    function automatic logic [9:0] scaled_code(input logic [18:0] gain_word,
                                               input logic [15:0] residue_word);
        logic [13:0] gain_rounded;
        logic [11:0] complement;
        logic [23:0] product;
        logic [10:0] rounded;
        gain_rounded = 14'(({1'b0, gain_word} + 20'd32) >> 6);
        complement   = 12'((17'h10010 - {1'b0, residue_word}) >> 5);
        product      = gain_rounded[11:0] * complement;
        rounded      = 11'((25'(product) + 25'h1000) >> 13);
        return (gain_rounded[13:12] != 2'b00 || rounded > 11'd1023) ? 10'd1023 : rounded[9:0];
    endfunction

    localparam logic [9:0] CODE_RESET = scaled_code(GAIN_RESET, 16'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= CODE_RESET;
        else if (!hold)
            code <= scaled_code(gain, residue);
    end

endmodule
