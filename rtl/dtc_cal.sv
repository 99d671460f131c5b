// Sign-error LMS for the DTC gain, in DTC codes a DCO period (u11.8).
// Every cycle with the LMS on, gain += mu * sign(e) * (1/2 - r), where r is the residue of the
// division whose error is being read. A gain that would leave the 10-bit code range means the DTC
// cannot cover a period, so we raise cal_fail and hold the last gain until cleared.
module dtc_cal #(
    parameter logic [18:0] GAIN_RESET = 19'd179200
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              clear,
    input  logic              load,
    input  logic [19:0]       load_gain,
    input  logic signed [5:0] error,
    input  logic [15:0]       residue,
    input  logic [15:0]       mu,
    output logic [18:0]       gain,
    output logic              cal_fail
);

    localparam logic [19:0] GAIN_MAX = 20'd1023 << 8;

    // Residue pairing
    // residue after CKL m belongs to REF edge m+2, and the error read at CKL c to REF edge c-2,
    // so the residue is delayed by three more edges.
    logic [15:0] paired [3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            paired[0] <= '0;
            paired[1] <= '0;
            paired[2] <= '0;
        end else begin
            paired[0] <= residue;
            paired[1] <= paired[0];
            paired[2] <= paired[1];
        end
    end

    // Update, mu is u8.8 and (1/2 - r) is s0.16
    logic signed [16:0] centred;
    logic signed [33:0] product;
    logic signed [21:0] step;
    logic signed [21:0] updated;

    assign centred = 17'sh08000 - $signed({1'b0, paired[2]});
    assign product = $signed({1'b0, mu}) * centred;
    assign step    = 22'(product >>> 16);

    always_comb begin
        if (error > 0)
            updated = $signed({3'd0, gain}) + step;
        else if (error < 0)
            updated = $signed({3'd0, gain}) - step;
        else
            updated = $signed({3'd0, gain});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain     <= GAIN_RESET;
            cal_fail <= 1'b0;
        end else if (load) begin
            if (load_gain > GAIN_MAX) begin
                gain     <= GAIN_MAX[18:0];
                cal_fail <= 1'b1;
            end else begin
                gain     <= load_gain[18:0];
                cal_fail <= cal_fail && !clear;
            end
        end else if (clear) begin
            cal_fail <= 1'b0;
        end else if (enable && !cal_fail) begin
            if (updated < 0 || updated > $signed({2'd0, GAIN_MAX}))
                cal_fail <= 1'b1;
            else
                gain <= updated[18:0];
        end
    end

endmodule
