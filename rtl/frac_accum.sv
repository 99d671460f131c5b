// First-order accumulator that picks the MMD modulus and the DTC residue one cycle ahead.
// Each CKL edge adds the fraction of FCW to the residue, and the carry picks N or N+1. The p
// written at CKL edge k sets the division that ends at REF edge k+2, and residue_next is the
// residue of that same division, which dtc_code turns into its code on the same edge. On a
// switch into fractional mode the residue is preloaded, so the first sum starts from it.
module frac_accum #(
    parameter logic [20:0] FCW_RESET = 21'h128000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    input  logic        preload,
    input  logic [15:0] preload_residue,
    output logic [2:0]  p,
    output logic [15:0] residue,
    output logic [15:0] residue_next
);

    // Integer parts outside 16..19 are clamped so that p stays within the MMD's 0..4.
    function automatic logic [2:0] modulus_base(input logic [4:0] integer_part);
        if (integer_part < 5'd16)
            return 3'd0;
        else if (integer_part > 5'd19)
            return 3'd3;
        else
            return {1'b0, integer_part[1:0]};
    endfunction

    localparam logic [2:0] P_RESET = modulus_base(FCW_RESET[20:16]);

    logic [15:0] start;
    logic [16:0] sum;

    assign start        = preload ? preload_residue : residue;
    assign sum          = {1'b0, start} + {1'b0, fcw[15:0]};
    assign residue_next = sum[15:0];

    // P is an output and resets at once, the residue on the next edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            p <= P_RESET;
        else
            p <= modulus_base(fcw[20:16]) + {2'b00, sum[16]};
    end

    always_ff @(posedge clk) begin
        if (!rst_n)
            residue <= '0;
        else
            residue <= sum[15:0];
    end

endmodule
