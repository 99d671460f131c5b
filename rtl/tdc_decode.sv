// Decoder for the 32 latches of the 2-D Vernier TDC, with the coarse phase.
// We sample the latches and SQ at CKL in threshold order (latch i = 8c + k has threshold 4k + c)
// and take the count of ones less 16 as the error, which keeps its value under bubbles. The
// sample is held one more edge so that it lines up with the synchronised STOP count of the same
// cycle. With coarse set, a nonzero difference between STOP and reference cycles, or a STOP
// counted but not captured, replaces the error with full scale of the right sign, and forced says so.
module tdc_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [31:0]       q,
    input  logic              sq,
    input  logic [3:0]        stop_count,
    input  logic              coarse,
    input  logic              coarse_clear,
    output logic [31:0]       thermometer,
    output logic [3:0]        stops,
    output logic signed [5:0] error,
    output logic              forced,
    output logic              stop_missing
);

    localparam logic signed [5:0] EARLY = -6'sd16;
    localparam logic signed [5:0] LATE  = 6'sd16;

    // Threshold order
    logic [31:0] ordered;

    always_comb begin
        for (int t = 0; t < 32; t++)
            ordered[t] = q[8 * (t % 4) + t / 4];
    end

    // Sample and align
    // Reset to the mid code so the filter sees no error before the first sample.
    logic [31:0] sampled;
    logic        sq_sampled;
    logic        captured;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled     <= 32'h0000_ffff;
            thermometer <= 32'h0000_ffff;
            sq_sampled  <= 1'b1;
            captured    <= 1'b1;
        end else begin
            sampled     <= ordered;
            thermometer <= sampled;
            sq_sampled  <= sq;
            captured    <= sq_sampled;
        end
    end

    // Count of ones
    logic [5:0] ones;
    logic signed [5:0] fine_error;

    always_comb begin
        ones = '0;
        for (int t = 0; t < 32; t++)
            ones = ones + {5'd0, thermometer[t]};
    end

    // No clamp is needed because the count runs from 0 to 32.
    assign fine_error = $signed(ones - 6'd16);

    // STOPs in the cycle
    // After CKL k+1, stop_count holds the STOPs seen up to CKL k and last_count those up to CKL k-1.
    logic [3:0] last_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_count <= '0;
        else
            last_count <= stop_count;
    end

    assign stops        = stop_count - last_count;
    assign stop_missing = (stops == 4'd0);

    // Cycle difference, STOP cycles less reference cycles
    logic signed [7:0] difference;
    logic signed [8:0] difference_next;
    logic signed [7:0] difference_clamped;

    assign difference_next = 9'(difference) + $signed({5'd0, stops}) - 9'sd1;

    assign difference_clamped = (difference_next > 9'sd127) ? 8'sd127
                              : (difference_next < -9'sd127) ? -8'sd127
                              : difference_next[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            difference <= '0;
        else if (coarse_clear || !coarse)
            difference <= '0;
        else
            difference <= difference_clamped;
    end

    // Coarse phase
    // A STOP counted but not captured fell in the TDC's clear window before the reference edge.
    // A cycle with no STOP that still leaves the difference at zero pays back an earlier extra
    // STOP, so it reads early as well.
    always_comb begin
        forced = coarse;
        if (!coarse)
            error = fine_error;
        else if (difference_clamped > 0)
            error = EARLY;
        else if (difference_clamped < 0)
            error = LATE;
        else if (stop_missing || !captured)
            error = EARLY;
        else begin
            error  = fine_error;
            forced = 1'b0;
        end
    end

endmodule
