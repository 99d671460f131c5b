// Sign-error LMS for the DTC gain, in DTC codes a DCO period (u11.8).
// Every enabled cycle moves the gain by sign(e) * (r_mean - r) * 2^-mu_shift codes, where r is the
// residue of the division whose error is being read and r_mean = 1/2 - lsb(fraction)/2 is the exact
// mean of the accumulator's residues, so the update is a shift and needs no multiplier. An update
// that would leave the 10-bit code range holds the gain and raises cal_fail, which then stops the
// LMS outside training. A training that ends without such an update clears it.
module dtc_cal #(
    parameter logic [18:0] GAIN_RESET = 19'd179200
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              training,
    input  logic              clear,
    input  logic              load,
    input  logic [19:0]       load_gain,
    input  logic signed [5:0] error,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       residue,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [15:0]       fraction,
    input  logic [2:0]        mu_shift,
    output logic [18:0]       gain,
    output logic              cal_fail
);

    localparam logic [19:0] GAIN_MAX = 20'd1023 << 8;

    // Residue pairing
    // residue after CKL m belongs to REF edge m+2, and the error read at CKL c to REF edge c-2,
    // so the residue is delayed by three more edges. Only its top 9 bits enter the regressor.
    // The LMS stays off long after reset, so the pipeline needs no reset.
    logic [8:0] paired [3];

    always_ff @(posedge clk) begin
        paired[0] <= residue[15:7];
        paired[1] <= paired[0];
        paired[2] <= paired[1];
    end

    // Centred regressor, 2 * (r_mean - r) = 1 - lsb - 2r in units of 1/256
    // This is exact wherever the fraction is a multiple of 1/256 and the residues of 1/512, which
    // covers every fraction on which the LMS runs (training at 33/64, tracking on multiples of 1/64).
    // A residue preloaded by a switch may carry lower bits, which move r by less than 1/512.
    logic [7:0]         lowest;
    logic signed [9:0]  centred;
    logic signed [9:0]  step;
    logic signed [10:0] signed_step;
    logic signed [20:0] updated;

    assign lowest  = (fraction[7:0] == 8'd0) ? fraction[15:8] & (~fraction[15:8] + 8'd1) : 8'd0;
    assign centred = 10'sd256 - $signed({2'b00, lowest}) - $signed({1'b0, paired[2]});

    // A step of 1/256 code is one gain LSB, and 2 * (r_mean - r) needs one more shift
    assign step = centred >>> (4'd1 + {1'b0, mu_shift});

    always_comb begin
        if (error > 0)
            signed_step = 11'(step);
        else if (error < 0)
            signed_step = -11'(step);
        else
            signed_step = '0;
    end

    assign updated = $signed({2'd0, gain}) + 21'(signed_step);

    // Training bookkeeping
    logic was_training;
    logic failed_training;
    logic updating;
    logic out_of_range;
    logic training_passed;

    assign updating        = enable && (training || !cal_fail);
    assign out_of_range    = (updated < 0) || (updated > $signed({1'b0, GAIN_MAX}));
    assign training_passed = was_training && !training && !failed_training;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            gain            <= GAIN_RESET;
            cal_fail        <= 1'b0;
            was_training    <= 1'b0;
            failed_training <= 1'b0;
        end else begin
            was_training    <= training;
            failed_training <= training && (failed_training || (updating && out_of_range && !load && !clear));

            if (load) begin
                if (load_gain > GAIN_MAX) begin
                    gain     <= GAIN_MAX[18:0];
                    cal_fail <= 1'b1;
                end else begin
                    gain     <= load_gain[18:0];
                    cal_fail <= cal_fail && !clear;
                end
            end else if (clear) begin
                cal_fail <= 1'b0;
            end else if (updating) begin
                if (out_of_range)
                    cal_fail <= 1'b1;
                else
                    gain <= updated[18:0];
            end

            // Only the cycle that ends a clean training clears a failure, and an update that
            // fails on that same cycle still wins.
            if (!load && !clear && training_passed && !(updating && out_of_range))
                cal_fail <= 1'b0;
        end
    end

endmodule
