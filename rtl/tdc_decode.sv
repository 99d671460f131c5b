// Decoder for the 32 latches of the 2-D Vernier TDC.
// We sample the latches at CKL in threshold order (latch i = 8c + k has threshold 4k + c) and
// take the count of ones less 16 as the error, which keeps its value under bubbles at the edge.
// The STOP-missing flag comes from the synchronised divider count and shows one CKL edge after
// the sample it belongs to.
module tdc_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [31:0]       q,
    input  logic [3:0]        stop_count,
    output logic [31:0]       thermometer,
    output logic signed [5:0] error,
    output logic              stop_missing
);

    // Threshold order
    logic [31:0] ordered;

    always_comb begin
        for (int t = 0; t < 32; t++)
            ordered[t] = q[8 * (t % 4) + t / 4];
    end

    // Reset to the mid code so the filter sees no error before the first sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            thermometer <= 32'h0000_ffff;
        else
            thermometer <= ordered;
    end

    // Count of ones
    logic [5:0] ones;

    always_comb begin
        ones = '0;
        for (int t = 0; t < 32; t++)
            ones = ones + {5'd0, thermometer[t]};
    end

    // No clamp is needed because the count runs from 0 to 32.
    assign error = $signed(ones - 6'd16);

    // STOP capture
    // stop_count after CKL k+1 holds the STOPs seen up to CKL k, and last_count those up to
    // CKL k-1, so the flag that shows after CKL k+1 belongs to the sample taken at CKL k.
    logic [3:0] last_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_count <= '0;
        else
            last_count <= stop_count;
    end

    assign stop_missing = (stop_count == last_count);

endmodule
