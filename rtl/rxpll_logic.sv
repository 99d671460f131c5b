// Loop logic of the receive clock IP, clocked by CKL 2 ns after each REF edge.
// At every CKL edge it samples the TDC latches and SQ, writes the DTC code and the MMD modulus
// for the division that ends two REF edges later, and moves the loop filter one step. The
// sequencer runs start-up and mode switches, and the APB registers hold the presets, whose reset
// values are the module parameters.
module rxpll_logic #(
    parameter logic [2:0]  CONTROL_PRESET   = 3'b000,
    parameter logic [20:0] FCW_PRESET       = 21'h128000,  // 18.5
    parameter logic [4:0]  BAND_PRESET      = 5'd16,
    parameter logic [23:0] FINE_PRESET      = 24'h80_0000, // u8.16, 128.0
    parameter logic [18:0] DTC_GAIN_PRESET  = 19'd179200,  // u11.8, 700.0
    parameter logic [15:0] ALPHA_PRESET     = 16'd819,     // u4.12, 0.200
    parameter logic [15:0] BETA_PRESET      = 16'd197,     // u0.16, 0.0030
    parameter logic [2:0]  LMS_SHIFT_PRESET = 3'd0,        // step 2^-shift codes, 1.0
    parameter logic [15:0] LOOP_GAIN_PRESET = 16'd1180     // u4.12, 0.288
) (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic        stop,
    input  logic        sq,
    input  logic [31:0] q,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic [9:0]  dtc_code,
    output logic [2:0]  p,
    output logic        bypass,
    output logic        enb,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail
);

    // Reset synchroniser
    // Its output clears the output registers at once and every other register with a reset on a
    // clock edge. It falls at once and rises on a CKL edge, so both uses are safe.
    logic [1:0] reset_pipe;
    /* verilator lint_off SYNCASYNCNET */
    logic       reset_n;
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Outputs in reset
    // These six come from registers with a synchronous reset, so we force them to their reset
    // values while the synchronised reset is low. That holds them from the moment rst_n falls,
    // before the first CKL edge, and the select is steady outside reset, so they cannot glitch.
    logic [4:0] band_register;
    logic       enb_register;
    logic       bypass_register;
    logic       lock_register;
    logic       loss_seen;
    logic       cal_fail_register;

    assign band         = reset_n ? band_register : BAND_PRESET;
    assign enb          = reset_n ? enb_register : !CONTROL_PRESET[1];
    assign bypass       = reset_n ? bypass_register : !CONTROL_PRESET[1];
    assign lock         = reset_n && lock_register;
    assign loss_of_lock = reset_n && loss_seen;
    assign cal_fail     = reset_n && cal_fail_register;

    // Registers
    logic        start;
    logic        preset_mode;
    logic        preset_lms;
    logic [20:0] fcw_channel;
    logic        fcw_write;
    logic        fcw_written;
    logic [15:0] alpha_preset;
    logic [15:0] beta_preset;
    logic [2:0]  lms_shift;
    logic [4:0]  band_preset;
    logic [23:0] fine_preset;
    logic [18:0] dtc_gain_preset;
    logic [15:0] loop_gain_nominal;
    logic        ready;
    logic [3:0]  state;
    logic [15:0] loop_gain;
    logic [18:0] dtc_gain;
    logic        loss_event;
    logic        loss_expected;

    regs #(
        .CONTROL_RESET(CONTROL_PRESET),
        .FCW_RESET(FCW_PRESET),
        .ALPHA_RESET(ALPHA_PRESET),
        .BETA_RESET(BETA_PRESET),
        .LMS_SHIFT_RESET(LMS_SHIFT_PRESET),
        .BAND_RESET(BAND_PRESET),
        .FINE_RESET(FINE_PRESET),
        .DTC_GAIN_RESET(DTC_GAIN_PRESET),
        .LOOP_GAIN_RESET(LOOP_GAIN_PRESET)
    ) registers (
        .clk(ckl),
        .rst_n(reset_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .start(start),
        .preset_mode(preset_mode),
        .preset_lms(preset_lms),
        .fcw(fcw_channel),
        .fcw_write(fcw_write),
        .fcw_written(fcw_written),
        .alpha(alpha_preset),
        .beta(beta_preset),
        .lms_shift(lms_shift),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .dtc_gain_preset(dtc_gain_preset),
        .loop_gain_nominal(loop_gain_nominal),
        .lock(lock_register),
        .loss_of_lock(loss_event && !loss_expected),
        .cal_fail(cal_fail_register),
        .ready(ready),
        .state(state),
        .loop_gain(loop_gain),
        .dtc_gain(dtc_gain),
        .band(band_register),
        .fine(fine),
        .loss_seen(loss_seen)
    );

    // Sequencer
    logic [20:0]       fcw;
    logic              preload;
    logic [15:0]       preload_residue;
    logic              code_hold;
    logic              filter_run;
    logic              filter_load;
    logic [23:0]       filter_value;
    logic signed [7:0] filter_offset;
    logic              detect_active;
    logic              settle;
    logic              settling;
    logic              tracking;
    logic              lms_enable;
    logic              training;
    logic              forced;
    logic              gain_load;
    logic [19:0]       gain_value;
    logic              cal_clear;
    logic [15:0]       alpha;
    logic [15:0]       beta;
    logic              downshift;
    logic [3:0]        stops;
    logic signed [5:0] error;
    logic [23:0]       integral;

    sequencer #(
        .FCW_RESET(FCW_PRESET),
        .BAND_RESET(BAND_PRESET),
        .PRESET_RESET(CONTROL_PRESET[1])
    ) control (
        .clk(ckl),
        .rst_n(reset_n),
        .start(start),
        .preset_mode(preset_mode),
        .preset_lms(preset_lms),
        .fcw_channel(fcw_channel),
        .fcw_written(fcw_written),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .dtc_gain_preset(dtc_gain_preset),
        .alpha_preset(alpha_preset),
        .beta_preset(beta_preset),
        .loop_gain_nominal(loop_gain_nominal),
        .stops(stops),
        .error(error),
        .forced(forced),
        .integral(integral),
        .code(dtc_code),
        .gain(dtc_gain),
        .lock(lock_register),
        .loss_of_lock(loss_event),
        .settling(settling),
        .enb(enb_register),
        .bypass(bypass_register),
        .band(band_register),
        .fcw(fcw),
        .preload(preload),
        .preload_residue(preload_residue),
        .code_hold(code_hold),
        .filter_run(filter_run),
        .filter_load(filter_load),
        .filter_value(filter_value),
        .filter_offset(filter_offset),
        .detect_active(detect_active),
        .settle(settle),
        .tracking(tracking),
        .lms_enable(lms_enable),
        .training(training),
        .gain_load(gain_load),
        .gain_value(gain_value),
        .cal_clear(cal_clear),
        .alpha(alpha),
        .beta(beta),
        .loop_gain(loop_gain),
        .downshift(downshift),
        .state_code(state),
        .loss_expected(loss_expected),
        .ready(ready)
    );

    // Divider modulus, DTC residue and code
    logic [15:0] residue;
    logic [15:0] residue_next;

    frac_accum #(
        .FCW_RESET(FCW_PRESET)
    ) accumulator (
        .clk(ckl),
        .rst_n(reset_n),
        .fcw(fcw),
        .preload(preload),
        .preload_residue(preload_residue),
        .p(p),
        .residue(residue),
        .residue_next(residue_next)
    );

    dtc_code #(
        .GAIN_RESET(DTC_GAIN_PRESET)
    ) dtc (
        .clk(ckl),
        .rst_n(reset_n),
        .hold(code_hold),
        .gain(dtc_gain),
        .residue(residue_next),
        .code(dtc_code)
    );

    dtc_cal #(
        .GAIN_RESET(DTC_GAIN_PRESET)
    ) calibration (
        .clk(ckl),
        .rst_n(reset_n),
        .enable(lms_enable),
        .training(training),
        .clear(cal_clear),
        .load(gain_load),
        .load_gain(gain_value),
        .error(error),
        .residue(residue),
        .fraction(fcw[15:0]),
        .mu_shift(lms_shift),
        .gain(dtc_gain),
        .cal_fail(cal_fail_register)
    );

    // Phase detection
    // The thermometer and stop_missing are kept for the testbenches and the loop bench log.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] thermometer;
    logic        stop_missing;
    logic [23:0] control_word;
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
        .sq(sq),
        .stop_count(stop_count),
        .coarse(settling),
        .coarse_clear(settle),
        .thermometer(thermometer),
        .stops(stops),
        .error(error),
        .forced(forced),
        .stop_missing(stop_missing)
    );

    // Loop filter and detection
    loop_filter #(
        .FINE_RESET(FINE_PRESET)
    ) filter (
        .clk(ckl),
        .rst_n(reset_n),
        .run(filter_run),
        .gear(settling),
        .downshift(downshift),
        .load(filter_load),
        .load_value(filter_value),
        .offset(filter_offset),
        .error(error),
        .alpha(alpha),
        .beta(beta),
        .integral(integral),
        .control(control_word),
        .fine(fine)
    );

    lock_detect detector (
        .clk(ckl),
        .rst_n(reset_n),
        .active(detect_active),
        .drop(fcw_write && tracking),
        .settle(settle),
        .error(error),
        .fine(fine),
        .lock(lock_register),
        .loss_of_lock(loss_event),
        .settling(settling)
    );

endmodule
