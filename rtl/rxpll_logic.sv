// Loop logic of the receive clock IP, clocked by CKL 2 ns after each REF edge.
// At every CKL edge it samples the TDC latches, writes the DTC code for the next REF edge and
// the MMD modulus for the division after that, and moves the loop filter one step on the error
// sampled at the previous edge. The preset registers take their reset values from the
// parameters and can be rewritten through the synchronous write port.
module rxpll_logic #(
    parameter logic [20:0] FCW_PRESET         = 21'h128000,  // 18.5
    parameter logic [4:0]  BAND_PRESET        = 5'd16,
    parameter logic [7:0]  FINE_PRESET        = 8'd128,
    parameter logic [18:0] DTC_GAIN_PRESET    = 19'd179200,  // 700.0
    parameter logic [15:0] ALPHA_PRESET       = 16'd819,     // 0.200
    parameter logic [15:0] BETA_PRESET        = 16'd197,     // 0.0030
    parameter logic        LOOP_ENABLE_PRESET = 1'b1
) (
    input  logic              ckl,
    input  logic              rst_n,
    input  logic              stop,
    input  logic [31:0]       q,
    input  logic              we,
    input  logic [3:0]        addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]       wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [4:0]        band,
    output logic [7:0]        fine,
    output logic [9:0]        dtc_code,
    output logic [2:0]        p,
    output logic signed [5:0] error,
    output logic              stop_missing
);

    // Register map
    localparam logic [3:0] ADDR_FCW         = 4'd0;  // u5.16
    localparam logic [3:0] ADDR_BAND        = 4'd1;  // code
    localparam logic [3:0] ADDR_FINE_PRESET = 4'd2;  // code
    localparam logic [3:0] ADDR_DTC_GAIN    = 4'd3;  // u11.8, DTC codes a DCO period
    localparam logic [3:0] ADDR_ALPHA       = 4'd4;  // u4.12, FINE codes a TDC step
    localparam logic [3:0] ADDR_BETA        = 4'd5;  // u0.16, FINE codes a TDC step a cycle
    localparam logic [3:0] ADDR_LOOP_ENABLE = 4'd6;

    // Reset synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Preset registers
    logic [20:0] fcw;
    logic [7:0]  fine_preset;
    logic [18:0] dtc_gain;
    logic [15:0] alpha;
    logic [15:0] beta;
    logic        loop_enable;

    always_ff @(posedge ckl or negedge reset_n) begin
        if (!reset_n) begin
            fcw         <= FCW_PRESET;
            band        <= BAND_PRESET;
            fine_preset <= FINE_PRESET;
            dtc_gain    <= DTC_GAIN_PRESET;
            alpha       <= ALPHA_PRESET;
            beta        <= BETA_PRESET;
            loop_enable <= LOOP_ENABLE_PRESET;
        end else if (we) begin
            case (addr)
                ADDR_FCW:         fcw         <= wdata[20:0];
                ADDR_BAND:        band        <= wdata[4:0];
                ADDR_FINE_PRESET: fine_preset <= wdata[7:0];
                ADDR_DTC_GAIN:    dtc_gain    <= wdata[18:0];
                ADDR_ALPHA:       alpha       <= wdata[15:0];
                ADDR_BETA:        beta        <= wdata[15:0];
                ADDR_LOOP_ENABLE: loop_enable <= wdata[0];
                default: ;
            endcase
        end
    end

    // Divider modulus and DTC code
    logic [15:0] residue;

    frac_accum #(
        .FCW_RESET(FCW_PRESET)
    ) accumulator (
        .clk(ckl),
        .rst_n(reset_n),
        .fcw(fcw),
        .p(p),
        .residue(residue)
    );

    dtc_code #(
        .GAIN_RESET(DTC_GAIN_PRESET)
    ) dtc (
        .clk(ckl),
        .rst_n(reset_n),
        .gain(dtc_gain),
        .residue(residue),
        .code(dtc_code)
    );

    // Phase detection
    // The thermometer, integral and control outputs are kept for the module testbenches.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] thermometer;
    logic [23:0] integral;
    logic [23:0] control;
    /* verilator lint_on UNUSEDSIGNAL */

    logic [3:0]  stop_count;

    stop_counter stop_crossing (
        .stop(stop),
        .clk(ckl),
        .rst_n(reset_n),
        .count(stop_count)
    );

    tdc_decode decoder (
        .clk(ckl),
        .rst_n(reset_n),
        .q(q),
        .stop_count(stop_count),
        .thermometer(thermometer),
        .error(error),
        .stop_missing(stop_missing)
    );

    // Loop filter
    loop_filter #(
        .FINE_RESET(FINE_PRESET)
    ) filter (
        .clk(ckl),
        .rst_n(reset_n),
        .enable(loop_enable),
        .error(error),
        .alpha(alpha),
        .beta(beta),
        .preset(fine_preset),
        .integral(integral),
        .control(control),
        .fine(fine)
    );

endmodule
