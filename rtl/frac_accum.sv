// First-order accumulator that picks the MMD modulus one reference cycle ahead.
// Each CKL edge adds the 16-bit fraction of FCW to the residue, and the carry picks N or N+1.
// The MMD loads p at its next output edge, so the p written at the CKL of cycle k sets the
// division that ends at REF edge k+2. The residue output belongs to the division that p sets,
// and the DTC code register adds the cycle that pairs each code with the edge it corrects.
module frac_accum #(
    parameter logic [20:0] FCW_RESET = 21'h128000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    output logic [2:0]  p,
    output logic [15:0] residue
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

    logic [16:0] sum;
    assign sum = {1'b0, residue} + {1'b0, fcw[15:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            p       <= P_RESET;
        end else begin
            residue <= sum[15:0];
            p       <= modulus_base(fcw[20:16]) + {2'b00, sum[16]};
        end
    end

endmodule
