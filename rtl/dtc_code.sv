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

    // gain is u11.8 and (1 - r) is u1.16, so the product is u12.24
    function automatic logic [9:0] scaled_code(input logic [18:0] gain_word,
                                               input logic [15:0] residue_word);
        logic [16:0] complement;
        logic [35:0] product;
        logic [12:0] rounded;
        complement = 17'h10000 - {1'b0, residue_word};
        product    = {17'd0, gain_word} * {19'd0, complement};
        rounded    = 13'((product + 36'h0_0080_0000) >> 24);
        return (rounded > 13'd1023) ? 10'd1023 : rounded[9:0];
    endfunction

    localparam logic [9:0] CODE_RESET = scaled_code(GAIN_RESET, 16'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= CODE_RESET;
        else if (!hold)
            code <= scaled_code(gain, residue);
    end

endmodule
