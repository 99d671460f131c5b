// Start-up and mode-switch sequencer of the loop.
// From reset we hold the fraction at zero (N = floor(FCW)), enable the bias with the DCO filter
// bypassed, search the band by counting divider cycles, acquire and lock, then measure the loop
// gain and scale alpha and beta, learn the tuning in the neighbouring bands, train the DTC gain at
// N + 33/64, learn the two bands above there and last switch to the channel. Every switch rescales
// the DTC gain by FCW_old/FCW_new, presets BAND and FINE from the learned tuning and takes effect
// at one CKL edge with START kept continuous. The FINE arithmetic goes through one adder over
// several cycles, and everything but the tuning references runs on a clock that stops in tracking.
module sequencer #(
    parameter logic [20:0] FCW_RESET    = 21'h128000,
    parameter logic [4:0]  BAND_RESET   = 5'd16,
    parameter logic        PRESET_RESET = 1'b0,
    parameter int          BIAS_CYCLES  = 256,
    parameter int          TRIALS       = 64,
    parameter int          TRAIN_CYCLES = 2048,
    parameter int          LOCK_TIMEOUT = 1024
) (
    input  logic              clk,
    input  logic              rst_n,

    // Registers
    input  logic              start,
    input  logic              preset_mode,
    input  logic              preset_lms,
    input  logic [20:0]       fcw_channel,
    input  logic              fcw_written,
    input  logic [4:0]        band_preset,
    input  logic [23:0]       fine_preset,
    input  logic [18:0]       dtc_gain_preset,
    input  logic [15:0]       alpha_preset,
    input  logic [15:0]       beta_preset,
    input  logic [15:0]       loop_gain_nominal,

    // Loop
    input  logic [3:0]        stops,
    input  logic signed [5:0] error,
    input  logic              forced,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [23:0]       integral,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [9:0]        code,
    input  logic [18:0]       gain,
    input  logic              lock,
    input  logic              loss_of_lock,
    input  logic              settling,

    output logic              enb,
    output logic              bypass,
    output logic [4:0]        band,
    output logic [20:0]       fcw,
    output logic              preload,
    output logic [15:0]       preload_residue,
    output logic              code_hold,
    output logic              filter_run,
    output logic              filter_load,
    output logic [23:0]       filter_value,
    output logic signed [7:0] filter_offset,
    output logic              detect_active,
    output logic              settle,
    output logic              tracking,
    output logic              lms_enable,
    output logic              training,
    output logic              gain_load,
    output logic [19:0]       gain_value,
    output logic              cal_clear,
    output logic [15:0]       alpha,
    output logic [15:0]       beta,
    output logic [15:0]       loop_gain,
    output logic              downshift,
    output logic [3:0]        state_code,
    output logic              loss_expected,
    output logic              ready
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        PRESET    = 4'd1,
        BIAS      = 4'd2,
        SEARCH    = 4'd3,
        ACQUIRE   = 4'd4,
        MEASURE   = 4'd5,
        SCALE     = 4'd6,
        NEIGHBOUR = 4'd7,
        TRAIN     = 4'd8,
        TRACK     = 4'd9,
        SWITCH    = 4'd10,
        UPPER     = 4'd11
    } state_t;

    typedef enum logic [2:0] {
        SW_GAIN    = 3'd0,
        SW_RESIDUE = 3'd1,
        SW_WALK    = 3'd2,
        SW_LOAD    = 3'd3,
        SW_APPLY   = 3'd4,
        SW_CHOOSE  = 3'd5
    } switch_t;

    // FINE values here are s13.8 codes, and the learned ones and the band step are kept as u8.4.
    localparam int          SEARCH_SETTLE = 16;
    localparam int          SEARCH_COUNT  = 256;
    localparam int          OFFSET_CODES  = 4;
    localparam logic signed [21:0] MID_CODE       = 22'sd128 <<< 8;
    localparam logic signed [21:0] BAND_STEP      = 22'sd100 <<< 8;  // FINE codes per band, until measured
    localparam logic signed [17:0] SLOPE_DEFAULT  = 18'sd224 <<< 8;  // FINE codes per unit of FCW, until trained
    // Training sits 33/64 above N, or 31/64 below it at N = 19, and these are the first guesses of
    // FINE there from the default slope.
    localparam logic signed [21:0] TRAIN_UP       = 22'sd29568;      // 115.5 codes
    localparam logic signed [21:0] TRAIN_DOWN     = -22'sd27776;     // -108.5 codes
    // FINE codes per unit of FCW are the training's FINE change times 64/33 (or -64/31), s7.14.
    localparam logic signed [21:0] SLOPE_UP       = 22'sd31775;
    localparam logic signed [21:0] SLOPE_DOWN     = -22'sd33825;
    localparam logic [15:0]        TRAIN_FRACTION = 16'h8400;

    state_t      state;
    switch_t     step;
    logic [2:0]  phase;
    logic        training_switch;
    logic        channel_switch;
    logic [11:0] count;

    // Clock gate
    // In tracking nothing here moves until a write, a loss of lock or a stop, so the clock is off.
    logic work_clk;
    logic work_enable;
    logic [20:0] fcw_active;

    assign work_enable = !rst_n || (state != TRACK) || fcw_written || (fcw_channel != fcw_active) || loss_of_lock || !start;

    clock_gate work_gate (
        .clk(clk),
        .enable(work_enable),
        .gated(work_clk)
    );

    // Adder
    logic signed [21:0] sum_a;
    logic signed [21:0] sum_b;
    logic               subtract;
    logic signed [21:0] sum;

    assign sum = sum_a + (sum_b ^ {22{subtract}}) + 22'(subtract);

    // Multiplier and divider
    // One unit forms every product, and divides it when asked. A quotient at or above 2^20 comes
    // back with its top bit set, which the steps below read as an overflow.
    logic               arithmetic_start;
    logic               arithmetic_divide;
    logic signed [19:0] multiplicand;
    logic signed [21:0] multiplier;
    logic [20:0]        divisor;
    logic               arithmetic_busy;
    logic               arithmetic_done;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [41:0] product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [20:0]        quotient;
    logic               quotient_over_16;

    assign quotient_over_16 = |quotient[20:16];

    serial_multiply #(.WIDTH_A(20), .WIDTH_B(22), .QUOTIENT_WIDTH(21)) arithmetic (
        .clk(work_clk),
        .rst_n(rst_n),
        .start(arithmetic_start),
        .divide(arithmetic_divide),
        .multiplicand(multiplicand),
        .multiplier(multiplier),
        .divisor(divisor),
        .busy(arithmetic_busy),
        .done(arithmetic_done),
        .product(product),
        .quotient(quotient)
    );

    // Band search
    // The binary search ends on the fastest band that is not too fast (b), and it has always
    // measured b + 1 on the way. We keep the band of the two whose count is nearer 256, so FINE
    // starts within about half a band step of the channel rather than up to a whole one.
    logic [2:0]  search_bit;
    logic [9:0]  search_total;
    logic [9:0]  count_slow;
    logic [9:0]  count_fast;
    logic        seen_slow;
    logic        seen_fast;
    logic        search_too_fast;
    logic [10:0] search_pair;
    logic        take_faster;

    // b + 1 is nearer when its count lies less above 256 than b's lies below, that is when the
    // two counts add up to less than 512.
    assign search_too_fast = search_total > 10'(SEARCH_COUNT);
    assign search_pair     = 11'(search_total) + 11'(search_too_fast ? count_slow : count_fast);
    assign take_faster     = (search_too_fast ? seen_slow : seen_fast) && search_pair < 11'(2 * SEARCH_COUNT);

    // Acquisition gear
    // Acquisition runs on the raw presets, whose loop gain spans about 0.04 to 0.12 over the
    // corners, and x4/x16 rings for hundreds of cycles at the top of that range. An error of 8
    // steps or more that flips sign seven times is that ringing, since a pull-in from half a band
    // step flips at most three times, so the gear then drops to x2/x8 for the rest of the window.
    localparam int REVERSALS = 7;

    logic [2:0] reversals;
    logic       swing;
    logic       swing_seen;
    logic       last_late;

    assign swing     = (error >= 6'sd8) || (error <= -6'sd8);
    assign downshift = (state == ACQUIRE) && reversals == 3'(REVERSALS);

    always_ff @(posedge work_clk) begin
        if (!rst_n || state != ACQUIRE) begin
            reversals  <= '0;
            swing_seen <= 1'b0;
            last_late  <= 1'b0;
        end else if (swing) begin
            swing_seen <= 1'b1;
            last_late  <= !error[5];
            if (swing_seen && last_late == error[5] && reversals != 3'(REVERSALS))
                reversals <= reversals + 3'd1;
        end
    end

    // Loop-gain measurement
    logic [3:0]         trial_step;
    logic [6:0]         trial;
    logic signed [15:0] gain_sum;
    logic signed [5:0]  error_mark;
    logic               scale_beta;
    logic signed [6:0]  error_change;
    logic signed [15:0] gain_next;

    // The +d half subtracts its error change and the -d half adds its own, through one adder.
    assign error_change = 7'(error) - 7'(error_mark);
    assign gain_next    = gain_sum + ((trial_step == 4'd7) ? -16'(error_change) : 16'(error_change));

    // Learned tuning
    // tuned[0..2] is FINE at N in bands b-1, b and b+1, and upper[0..2] FINE at the training FCW
    // in the training band and the two above it.
    logic [4:0]         base_band;
    logic [11:0]        tuned [3];
    logic [2:0]         tuned_valid;
    logic [1:0]         neighbour;
    logic [4:0]         upper_band;
    logic [1:0]         upper_index;
    logic [11:0]        upper [3];
    logic [1:0]         upper_valid;
    logic               upper_done;
    logic [11:0]        band_offset;
    logic signed [17:0] slope;
    logic               train_down;
    logic signed [17:0] accumulator;
    logic [1:0]         best_index;
    logic [17:0]        best_distance;

    // Tuning references, refreshed in every locked cycle of tracking on the free-running clock
    logic [4:0]  reference_band;
    logic [11:0] reference_integral;
    logic [20:0] reference_fcw;
    logic        reference_take;

    // Switch
    logic [20:0]        fcw_target;
    logic signed [21:0] fine_target;
    logic [4:0]         band_target;
    logic [3:0]         walk_steps;
    logic               into_fraction;
    logic               rescaled;
    logic               fractional_now;
    logic               fractional_target;

    assign fractional_now    = (fcw_active[15:0] != 16'd0);
    assign fractional_target = (fcw_target[15:0] != 16'd0);

    function automatic logic signed [21:0] widen(input logic [15:0] value);
        return $signed({6'd0, value});
    endfunction

    function automatic logic signed [21:0] widen_learned(input logic [11:0] value);
        return $signed({6'd0, value, 4'd0});
    endfunction

    // Comparisons with whole codes, from the bits
    /* verilator lint_off UNUSEDSIGNAL */
    function automatic logic at_least_256(input logic signed [21:0] value);
        return !value[21] && (|value[20:16]);
    endfunction

    function automatic logic above_224(input logic signed [21:0] value);
        return at_least_256(value) || (!value[21] && value[15:8] >= 8'd225);
    endfunction

    function automatic logic below_32(input logic signed [21:0] value);
        return value[21] || !(|value[20:13]);
    endfunction

    function automatic logic below_8(input logic signed [21:0] value);
        return value[21] || !(|value[20:11]);
    endfunction

    function automatic logic at_least_128(input logic signed [21:0] value);
        return !value[21] && (|value[20:15]);
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    // FINE pulled inside the margins, where a guess should start
    function automatic logic signed [21:0] inside_margins(input logic signed [21:0] value);
        if (above_224(value))
            return 22'sd224 <<< 8;
        else if (below_32(value))
            return 22'sd32 <<< 8;
        else
            return value;
    endfunction

    // Walk direction
    // The training switch stays in its learned band unless FINE would leave the DAC. Tracking
    // never moves BAND, so the last switch of start-up walks toward mid-code and keeps each step
    // that brings FINE nearer to it, which leaves the most room for drift on either side. A switch
    // in tracking walks only until FINE is inside 32 to 224, because a step past the learned bands
    // is the mean step, and every extra one makes the preset less exact and the relock longer.
    logic walk_centre;
    logic walk_up;
    logic walk_down;
    logic walk_nearer;

    assign walk_centre = !training_switch && !channel_switch;
    assign walk_up     = training_switch ? at_least_256(fine_target)
                       : walk_centre ? at_least_128(fine_target) : above_224(fine_target);
    assign walk_down   = training_switch ? fine_target[21]
                       : walk_centre ? !at_least_128(fine_target) : below_32(fine_target);

    // A step s up from FINE f lands nearer mid-code when 2f - s is at least 256 codes, and a step
    // down when 2f + s is below 256. The adder forms 2f -+ s in the phase before the move.
    assign walk_nearer = !walk_centre || (walk_up == at_least_256(sum));

    // Band step for the walk, measured from the band below when FINE is low
    logic [4:0] walk_from;
    logic       walk_upper_low;
    logic       walk_upper_high;
    logic       walk_tuned_low;
    logic       walk_tuned_high;

    assign upper_done      = upper_index == 2'd3 || upper_band + 5'(upper_index) < upper_band;
    assign walk_from       = walk_up ? band_target : band_target - 5'd1;
    assign walk_upper_low  = upper_valid[0] && walk_from == upper_band;
    assign walk_upper_high = upper_valid[1] && walk_from == upper_band + 5'd1;
    assign walk_tuned_low  = tuned_valid[0] && tuned_valid[1] && walk_from == base_band - 5'd1;
    assign walk_tuned_high = tuned_valid[1] && tuned_valid[2] && walk_from == base_band;

    // Word slices, kept out of the processes below
    logic [15:0]        integral_word;
    logic [11:0]        integral_learned;
    logic signed [21:0] product_fine;
    logic signed [17:0] product_slope;
    logic signed [17:0] sum_short;
    logic               valid_below;
    logic               valid_above;
    logic               phase_odd;
    logic [1:0]         phase_band;

    assign integral_word    = integral[23:8];
    assign integral_learned = integral[23:12];
    assign product_fine  = product[37:16];
    assign product_slope = product[31:14];
    assign sum_short     = sum[17:0];
    assign valid_below   = tuned_valid[0];
    assign valid_above   = tuned_valid[2];
    assign phase_odd     = phase[0];
    assign phase_band    = phase[2:1];

    // Mean band step: half of FINE b-1 less FINE b+1, or the one step learned
    logic signed [21:0] band_measured;

    assign band_measured = (valid_below && valid_above) ? sum >>> 1
                         : (valid_below || valid_above) ? sum
                         : BAND_STEP;

    // Adder operands
    // Each side of the adder picks one of a few sources, and the learned tuning is read through
    // one table port a side, indexed 0 to 2 for the bands around b and 4 to 6 above the training band.
    typedef enum logic [2:0] {
        A_TABLE, A_INTEGRAL, A_REFERENCE, A_FCW, A_ACCUMULATOR, A_FINE, A_FINE_TWICE
    } a_source_t;

    typedef enum logic [2:0] {
        B_ZERO, B_CONSTANT, B_OFFSET, B_PRODUCT, B_REFERENCE, B_DISTANCE, B_ACCUMULATOR
    } b_source_t;

    a_source_t          a_source;
    b_source_t          b_source;
    logic [2:0]         a_index;
    logic signed [21:0] constant;
    logic signed [21:0] train_shift;

    assign train_shift = train_down ? TRAIN_DOWN : TRAIN_UP;

    function automatic logic [11:0] table_at(input logic [2:0] index);
        case (index)
            3'd0:    return tuned[0];
            3'd2:    return tuned[2];
            3'd4:    return upper[0];
            3'd5:    return upper[1];
            3'd6:    return upper[2];
            default: return tuned[1];
        endcase
    endfunction

    always_comb begin
        a_source = A_FINE;
        b_source = B_ACCUMULATOR;
        a_index  = 3'd1;
        constant = train_shift;
        subtract = 1'b0;
        case (state)
            NEIGHBOUR: begin
                a_source = A_TABLE;
                if (neighbour == 2'd3 && count == 12'd0) begin
                    a_index  = valid_above ? 3'd2 : 3'd1;
                    b_source = B_ZERO;
                end else if (neighbour == 2'd3) begin
                    a_index  = valid_below ? 3'd0 : 3'd1;
                    subtract = 1'b1;
                end else begin
                    b_source = B_CONSTANT;
                    constant = BAND_STEP;
                    subtract = (neighbour != 2'd0);
                end
            end
            UPPER: begin
                a_source = A_TABLE;
                a_index  = {1'b1, upper_index - 2'd1};
                b_source = B_OFFSET;
                subtract = 1'b1;
            end
            TRAIN: begin
                a_source = A_INTEGRAL;
                subtract = 1'b1;
            end
            SWITCH: begin
                case (step)
                    SW_GAIN: begin
                        // FCW change for the product, then FINE predicted from the reference point
                        if (arithmetic_done) begin
                            a_source = A_REFERENCE;
                            b_source = B_PRODUCT;
                        end else begin
                            a_source = A_FCW;
                            b_source = B_REFERENCE;
                            subtract = 1'b1;
                        end
                    end
                    SW_CHOOSE: begin
                        // Even phases: distance of band i's FINE at the training FCW from mid-code,
                        // odd phases: that distance against the best so far. The last phase gives
                        // FINE in the chosen band.
                        if (phase == 3'd6) begin
                            a_source = A_TABLE;
                            a_index  = {1'b0, best_index};
                            b_source = B_CONSTANT;
                        end else if (!phase_odd) begin
                            a_source = A_TABLE;
                            a_index  = {1'b0, phase_band};
                            b_source = B_CONSTANT;
                            constant = train_shift - MID_CODE;
                        end else begin
                            a_source = A_ACCUMULATOR;
                            b_source = B_DISTANCE;
                            subtract = 1'b1;
                        end
                    end
                    SW_WALK: begin
                        // FINE of the faster band, then that of the slower band less it, then the
                        // test whether the move brings FINE nearer mid-code, then the move itself
                        if (phase == 3'd0) begin
                            a_source = A_TABLE;
                            a_index  = walk_upper_low ? 3'd5 : walk_upper_high ? 3'd6 : walk_tuned_low ? 3'd1 : 3'd2;
                            b_source = B_ZERO;
                        end else if (phase == 3'd1) begin
                            a_source = A_TABLE;
                            a_index  = walk_upper_low ? 3'd4 : walk_upper_high ? 3'd5 : walk_tuned_low ? 3'd0 : 3'd1;
                            subtract = 1'b1;
                        end else if (phase == 3'd2) begin
                            a_source = A_FINE_TWICE;
                            subtract = walk_up;
                        end else begin
                            subtract = walk_up;
                        end
                    end
                    SW_LOAD: begin
                        b_source = B_CONSTANT;
                        subtract = 1'b1;
                    end
                    default: ;
                endcase
            end
            default: ;
        endcase
    end

    always_comb begin
        case (a_source)
            A_TABLE:       sum_a = widen_learned(table_at(a_index));
            A_INTEGRAL:    sum_a = widen(integral_word);
            A_REFERENCE:   sum_a = widen_learned(reference_integral);
            A_FCW:         sum_a = $signed({1'b0, fcw_target});
            A_ACCUMULATOR: sum_a = 22'(accumulator);
            A_FINE_TWICE:  sum_a = fine_target <<< 1;
            default:       sum_a = fine_target;
        endcase
        case (b_source)
            B_ZERO:        sum_b = '0;
            B_CONSTANT:    sum_b = constant;
            B_OFFSET:      sum_b = widen_learned(band_offset);
            B_PRODUCT:     sum_b = product_fine;
            B_REFERENCE:   sum_b = $signed({1'b0, reference_fcw});
            B_DISTANCE:    sum_b = $signed({4'd0, best_distance});
            default:       sum_b = 22'(accumulator);
        endcase
    end

    // Multiplier and divider operands
    // The residue's dividend is the code times 2^24, formed as (16 code) times 2^20.
    always_comb begin
        multiplicand      = $signed({1'b0, gain});
        multiplier        = $signed({1'b0, fcw_active});
        divisor           = fcw_target;
        arithmetic_divide = 1'b1;
        case (state)
            SCALE: begin
                multiplicand = $signed({4'd0, scale_beta ? beta_preset : alpha_preset});
                multiplier   = $signed({6'd0, loop_gain_nominal});
                divisor      = {5'd0, loop_gain};
            end
            TRAIN: begin
                multiplicand      = 20'(accumulator);
                multiplier        = train_down ? SLOPE_DOWN : SLOPE_UP;
                arithmetic_divide = 1'b0;
            end
            SWITCH: begin
                if (step == SW_RESIDUE) begin
                    multiplicand = $signed({6'd0, code, 4'd0});
                    multiplier   = 22'sh10_0000;
                    divisor      = {1'b0, gain_value};
                end else if (rescaled) begin
                    multiplicand      = 20'(slope);
                    multiplier        = sum;
                    arithmetic_divide = 1'b0;
                end
            end
            default: ;
        endcase
    end

    // Outputs
    logic switch_apply;
    logic residue_sweeps;

    assign switch_apply  = (state == SWITCH) && (step == SW_APPLY);
    assign fcw           = switch_apply ? fcw_target : fcw_active;
    assign preload       = switch_apply && into_fraction;

    // The residue's quotient stays in the serial unit until the switch lands, so the preload is
    // read from it there.
    assign preload_residue = quotient_over_16 ? 16'd0
                           : (quotient[15:0] == 16'd0) ? 16'hffff
                           : -quotient[15:0];
    assign code_hold     = switch_apply ? !fractional_target : !fractional_now;
    assign filter_run    = ((state == PRESET) && start) || (state == ACQUIRE) || (state == SCALE)
                         || (state == NEIGHBOUR) || (state == TRAIN) || (state == UPPER) || (state == TRACK)
                         || (state == SWITCH);
    assign detect_active = filter_run || (state == MEASURE);
    assign filter_value  = (state == IDLE || state == PRESET) ? fine_preset
                         : fine_target[21] ? 24'd0
                         : at_least_256(fine_target) ? 24'hff_0000
                         : {fine_target[15:0], 8'd0};

    // The LMS learns in training, and in tracking only where the residue sweeps its range within
    // 64 cycles, and never from an error that the coarse phase or the gear has forced.
    assign residue_sweeps = (fcw_active[15:0] != 16'd0) && (fcw_active[9:0] == 10'd0);
    assign training       = (state == TRAIN);
    assign lms_enable     = !forced && !settling
                         && (training || (((state == TRACK) || ((state == PRESET) && start && preset_lms))
                                          && residue_sweeps));
    assign tracking      = (state == TRACK) || ((state == SWITCH) && channel_switch);
    assign state_code    = state;
    assign ready         = (state == TRACK);
    // Start-up expects the loop to leave lock while it learns a band, trains, and in its own two
    // switches, which start from wherever the last band left FINE; a channel switch does not.
    assign loss_expected = (state == NEIGHBOUR) || (state == TRAIN) || (state == UPPER)
                         || ((state == SWITCH) && !channel_switch);

    // Measurement offsets: +d for 4 cycles, 3 idle, -d for 4 cycles, 3 idle
    always_comb begin
        filter_offset = '0;
        if (state == MEASURE && !(trial_step == 4'd0 && trial == 7'(TRIALS))) begin
            if (trial_step < 4'd4)
                filter_offset = 8'(OFFSET_CODES);
            else if (trial_step >= 4'd7 && trial_step < 4'd11)
                filter_offset = -8'(OFFSET_CODES);
        end
    end

    assign reference_take = ((state == TRACK) && lock) || ((state == TRAIN) && count == 12'(TRAIN_CYCLES));

    // Learned tuning and references on gated clocks
    // These are written seldom and from one source each, so a clock gate for each register takes
    // the place of a hold multiplexer on every bit. Start-up writes each of them before it is
    // read, so they have no reset.
    logic reference_clk;

    clock_gate reference_gate (
        .clk(clk),
        .enable(reference_take),
        .gated(reference_clk)
    );

    always_ff @(posedge reference_clk) begin
        reference_band     <= band;
        reference_integral <= integral_learned;
        reference_fcw      <= fcw_active;
    end

    // A band has locked in acquisition, as a neighbour, after training or as an upper band.
    logic learn_acquired;
    logic learn_neighbour;
    logic learn_trained;
    logic learn_upper;

    assign learn_acquired  = (state == ACQUIRE) && !loss_of_lock && !settling && count <= 12'(LOCK_TIMEOUT) && lock;
    assign learn_neighbour = (state == NEIGHBOUR) && neighbour != 2'd3 && count > 12'd1 && !settling && lock;
    assign learn_trained   = (state == TRAIN) && count != 12'(TRAIN_CYCLES) && arithmetic_done;
    assign learn_upper     = (state == UPPER) && !upper_done && count > 12'd1 && !settling && lock;

    logic [2:0] tuned_write;
    logic [2:0] upper_write;

    assign tuned_write = {learn_neighbour && neighbour == 2'd2, learn_acquired, learn_neighbour && neighbour == 2'd0};
    assign upper_write = {learn_upper && upper_index == 2'd2, learn_upper && upper_index == 2'd1, learn_trained};

    for (genvar entry = 0; entry < 3; entry++) begin : learned_entries
        logic        tuned_clk;
        logic        upper_clk;
        logic [11:0] tuned_value;
        logic [11:0] upper_value;

        clock_gate tuned_gate (
            .clk(clk),
            .enable(tuned_write[entry]),
            .gated(tuned_clk)
        );

        clock_gate upper_gate (
            .clk(clk),
            .enable(upper_write[entry]),
            .gated(upper_clk)
        );

        always_ff @(posedge tuned_clk)
            tuned_value <= integral_learned;

        always_ff @(posedge upper_clk)
            upper_value <= integral_learned;

        assign tuned[entry] = tuned_value;
        assign upper[entry] = upper_value;
    end

    // Registers with one write each
    // Their selects repeat the conditions of the state machine below, so each takes one
    // multiplexer rather than one for every state that writes it.
    logic walk_more;
    logic fine_to_mid;
    logic fine_to_guess;
    logic fine_to_sum;
    logic step_to_accumulator;
    logic gains_to_preset;
    logic gains_to_quotient;

    assign walk_more           = (walk_up || walk_down) && walk_steps != 4'd8
                               && !(walk_up && band_target == 5'd31) && !(walk_down && band_target == 5'd0);
    assign fine_to_mid         = (state == IDLE) || (state == BIAS) || (state == SEARCH);
    assign fine_to_guess       = ((state == NEIGHBOUR) || (state == UPPER)) && count == 12'd0;
    assign fine_to_sum         = (state == SWITCH)
                               && (((step == SW_GAIN) && arithmetic_done && rescaled)
                                   || ((step == SW_CHOOSE) && phase == 3'd6)
                                   || ((step == SW_WALK) && phase == 3'd3));
    assign step_to_accumulator = ((state == TRAIN) && count == 12'(TRAIN_CYCLES))
                               || ((state == SWITCH) && (step == SW_LOAD))
                               || ((state == SWITCH) && (step == SW_CHOOSE) && !phase_odd && phase != 3'd6)
                               || ((state == SWITCH) && (step == SW_WALK) && (phase == 3'd1 || (phase == 3'd0 && walk_more)))
                               || ((state == NEIGHBOUR) && neighbour == 2'd3 && count == 12'd0);
    assign gains_to_preset     = (state == IDLE) || (state == PRESET) || (state == ACQUIRE)
                               || ((state == SCALE) && $signed(loop_gain) <= 0 && !arithmetic_busy && !arithmetic_start);
    assign gains_to_quotient   = (state == SCALE) && !gains_to_preset && arithmetic_done;

    // FINE target, step accumulator and gains
    // Each is loaded in idle or by the step before the one that reads it, so none has a reset.
    always_ff @(posedge work_clk) begin
        if (fine_to_mid)
            fine_target <= MID_CODE;
        else if (fine_to_guess)
            fine_target <= inside_margins(sum);
        else if (fine_to_sum)
            fine_target <= sum;

        // The walk takes a learned step only when it is a real one
        if (step_to_accumulator) begin
            if (state == SWITCH && step == SW_CHOOSE)
                accumulator <= sum_short ^ {18{sum[21]}};
            else if (state == SWITCH && step == SW_WALK && phase == 3'd1 && !(walk_upper_low || walk_upper_high
                                                              || ((walk_tuned_low || walk_tuned_high)
                                                                  && !below_8(sum))))
                accumulator <= $signed({2'd0, band_offset, 4'd0});
            else
                accumulator <= sum_short;
        end

        if (gains_to_preset) begin
            alpha <= alpha_preset;
            beta  <= beta_preset;
        end else if (gains_to_quotient && !scale_beta) begin
            alpha <= quotient_over_16 ? 16'hffff : quotient[15:0];
        end else if (gains_to_quotient) begin
            beta  <= quotient_over_16 ? 16'hffff : quotient[15:0];
        end
    end

    // Band search restart
    task automatic restart_search();
        state          <= SEARCH;
        step           <= SW_GAIN;
        count          <= '0;
        band           <= 5'b10000;
        search_bit     <= 3'd4;
        search_total   <= '0;
        channel_switch <= 1'b0;
        bypass         <= 1'b1;
    endtask

    always_ff @(posedge work_clk) begin
        if (!rst_n) begin
            state           <= IDLE;
            step            <= SW_GAIN;
            phase           <= '0;
            training_switch <= 1'b0;
            channel_switch  <= 1'b0;
            count           <= '0;
            enb             <= !PRESET_RESET;
            bypass          <= !PRESET_RESET;
            band            <= BAND_RESET;
            fcw_active      <= FCW_RESET;
            filter_load     <= 1'b1;
            settle          <= 1'b0;
            gain_load       <= 1'b0;
            gain_value      <= '0;
            cal_clear       <= 1'b0;
            loop_gain       <= '0;
            arithmetic_start <= 1'b0;
            search_bit      <= '0;
            search_total    <= '0;
            count_slow      <= '0;
            count_fast      <= '0;
            seen_slow       <= 1'b0;
            seen_fast       <= 1'b0;
            trial_step      <= '0;
            trial           <= '0;
            gain_sum        <= '0;
            error_mark      <= '0;
            scale_beta      <= 1'b0;
            base_band       <= BAND_RESET;
            tuned_valid     <= '0;
            neighbour       <= '0;
            upper_band      <= BAND_RESET;
            upper_index     <= '0;
            upper_valid     <= '0;
            band_offset     <= BAND_STEP[15:4];
            slope           <= SLOPE_DEFAULT;
            train_down      <= 1'b0;
            best_index      <= 2'd1;
            best_distance   <= 18'h1_ffff;
            fcw_target      <= FCW_RESET;
            band_target     <= BAND_RESET;
            walk_steps      <= '0;
            into_fraction   <= 1'b0;
            rescaled        <= 1'b0;
        end else begin
            filter_load    <= 1'b0;
            settle         <= 1'b0;
            gain_load      <= 1'b0;
            cal_clear      <= 1'b0;
            arithmetic_start <= 1'b0;
            count          <= count + 12'd1;
            enb            <= (state == IDLE) && !preset_mode;
            bypass         <= ((state == IDLE) && !preset_mode) || (state == BIAS) || (state == SEARCH);
            if (state != SEARCH) begin
                seen_slow <= 1'b0;
                seen_fast <= 1'b0;
            end

            case (state)
                // Idle, or held at the preset registers
                IDLE: begin
                    band        <= band_preset;
                    fcw_active  <= preset_mode ? fcw_channel : {fcw_channel[20:16], 16'd0};
                    filter_load <= 1'b1;
                    gain_load   <= 1'b1;
                    gain_value  <= {1'b0, dtc_gain_preset};
                    count       <= '0;
                    if (start && preset_mode) begin
                        state <= PRESET;
                    end else if (start) begin
                        state       <= BIAS;
                        cal_clear   <= 1'b1;
                        tuned_valid <= '0;
                        upper_valid <= '0;
                        slope       <= SLOPE_DEFAULT;
                    end
                end

                // Tracking from the presets, which follow their registers
                PRESET: begin
                    band       <= band_preset;
                    fcw_active <= fcw_channel;
                    if (!start)
                        state <= IDLE;
                end

                BIAS: begin
                    band        <= 5'b10000;
                    filter_load <= 1'b1;
                    if (count == 12'(BIAS_CYCLES - 1)) begin
                        state        <= SEARCH;
                        count        <= '0;
                        search_bit   <= 3'd4;
                        search_total <= '0;
                    end
                end

                // Binary search, higher BAND is faster, target exactly SEARCH_COUNT divider cycles
                SEARCH: begin
                    filter_load <= 1'b1;
                    fcw_active  <= {fcw_channel[20:16], 16'd0};
                    if (count >= 12'(SEARCH_SETTLE))
                        search_total <= search_total + {6'd0, stops};
                    if (count == 12'(SEARCH_SETTLE + SEARCH_COUNT)) begin
                        count        <= '0;
                        search_total <= '0;
                        if (search_too_fast) begin
                            band[search_bit] <= 1'b0;
                            count_fast       <= search_total;
                            seen_fast        <= 1'b1;
                        end else begin
                            count_slow <= search_total;
                            seen_slow  <= 1'b1;
                        end
                        if (search_bit == 3'd0) begin
                            state  <= ACQUIRE;
                            settle <= 1'b1;
                            if (search_too_fast)
                                band <= take_faster ? band : band - 5'd1;
                            else
                                band <= take_faster ? band + 5'd1 : band;
                        end else begin
                            search_bit           <= search_bit - 3'd1;
                            band[search_bit - 1] <= 1'b1;
                        end
                    end
                end

                ACQUIRE: begin
                    base_band <= band;
                    if (loss_of_lock || (!settling && count > 12'(LOCK_TIMEOUT))) begin
                        restart_search();
                    end else if (settling) begin
                        count <= '0;
                    end else if (lock) begin
                        state       <= MEASURE;
                        tuned_valid <= 3'b010;
                        trial_step  <= '0;
                        trial       <= '0;
                        gain_sum    <= '0;
                    end
                end

                // Loop-gain measurement with the integrator held
                // We read the error at the start of each trial and after its +d half, late enough
                // that the FINE write mid-division and the decoder pipeline have both landed. A
                // higher FINE brings STOP earlier, so the +d half lowers the error.
                MEASURE: begin
                    trial_step <= (trial_step == 4'd13) ? 4'd0 : trial_step + 4'd1;
                    if (trial_step == 4'd0) begin
                        error_mark <= error;
                        if (trial != 7'd0)
                            gain_sum <= gain_next;
                        if (trial == 7'(TRIALS)) begin
                            state            <= SCALE;
                            scale_beta       <= 1'b0;
                            loop_gain        <= gain_next << 1;
                            arithmetic_start <= 1'b1;
                        end else begin
                            trial <= trial + 7'd1;
                        end
                    end else if (trial_step == 4'd7) begin
                        error_mark <= error;
                        gain_sum   <= gain_next;
                    end
                end

                // alpha and beta times the nominal over the measured loop gain
                SCALE: begin
                    if ($signed(loop_gain) <= 0 && !arithmetic_busy && !arithmetic_start) begin
                        state     <= NEIGHBOUR;
                        neighbour <= 2'd0;
                        count     <= '0;
                    end else if (arithmetic_done) begin
                        if (!scale_beta) begin
                            scale_beta       <= 1'b1;
                            arithmetic_start <= 1'b1;
                        end else begin
                            state     <= NEIGHBOUR;
                            neighbour <= 2'd0;
                            count     <= '0;
                        end
                    end
                end

                // Lock in each neighbouring band from the same FINE to learn its offset
                NEIGHBOUR: begin
                    if (neighbour == 2'd3) begin
                        // All learned: keep the mean band step and switch to N + 33/64 (N - 31/64 at 19)
                        // The first cycle takes FINE in the faster band into the step accumulator.
                        if (count != 12'd0) begin
                            band_offset <= below_8(band_measured) ? BAND_STEP[15:4] : band_measured[15:4];
                            train_down      <= (fcw_active[20:16] == 5'd19);
                            training_switch <= 1'b1;
                            state           <= SWITCH;
                            step            <= SW_GAIN;
                            count           <= '0;
                        end
                    end else if (count == 12'd0) begin
                        // Every neighbour is tried, from its guess pulled inside the FINE margins.
                        // Band steps run from about 30 to 150 codes, so a guess near a rail says
                        // little, and an unmeasured step later corrupts the slope and every preset.
                        if (neighbour == 2'd1 || (neighbour == 2'd0 && base_band == 5'd0)
                                || (neighbour == 2'd2 && base_band == 5'd31)) begin
                            neighbour <= neighbour + 2'd1;
                            count     <= '0;
                        end else begin
                            band        <= base_band + 5'(neighbour) - 5'd1;
                            filter_load <= 1'b1;
                            settle      <= 1'b1;
                        end
                    end else if (learn_neighbour) begin
                        tuned_valid[neighbour] <= 1'b1;
                        neighbour              <= neighbour + 2'd1;
                        count                  <= '0;
                    end else if (loss_of_lock || count > 12'(LOCK_TIMEOUT + 512)) begin
                        neighbour <= neighbour + 2'd1;
                        count     <= '0;
                    end
                end

                // DTC training, LMS on from the first unforced cycle and no lock needed
                // The settling window may time out here while the gain is still far off, which is
                // not a failure, so training runs its full length whatever lock_detect says.
                // At its end FINE's change from N gives the slope, through the multiplier.
                TRAIN: begin
                    if (count == 12'(TRAIN_CYCLES)) begin
                        arithmetic_start <= 1'b1;
                    end else if (arithmetic_done) begin
                        slope           <= product_slope;
                        training_switch <= 1'b0;
                        upper_band      <= band;
                        upper_valid     <= '0;
                        upper_index     <= 2'd1;
                        state           <= UPPER;
                        count           <= '0;
                    end
                end

                // Lock in the two bands above the training band at the training FCW
                // A switch to N + 31/32 lands two or three bands above the start-up band, where
                // N itself is out of range, and the band steps vary too much to extrapolate.
                UPPER: begin
                    if (upper_done) begin
                        state <= SWITCH;
                        step  <= SW_GAIN;
                    end else if (count == 12'd0) begin
                        band        <= upper_band + 5'(upper_index);
                        filter_load <= 1'b1;
                        settle      <= 1'b1;
                    end else if (learn_upper) begin
                        upper_valid[upper_index - 1] <= 1'b1;
                        upper_index                  <= upper_index + 2'd1;
                        count                        <= '0;
                    end else if (loss_of_lock || count > 12'(LOCK_TIMEOUT + 512)) begin
                        // The band above a failed one cannot be learned from it either.
                        upper_index <= 2'd3;
                        count       <= '0;
                    end
                end

                TRACK: begin
                    if (loss_of_lock) begin
                        restart_search();
                    end else if (fcw_written || fcw_channel != fcw_active) begin
                        // A write that came during start-up or another switch is taken up here.
                        state          <= SWITCH;
                        step           <= SW_GAIN;
                        channel_switch <= 1'b1;
                    end
                end

                // Switch engine
                SWITCH: begin
                    case (step)
                        // Gain product and its division, then the FINE prediction, or for training
                        // the choice of the training band
                        SW_GAIN: begin
                            if (!arithmetic_busy && !arithmetic_done && !arithmetic_start) begin
                                fcw_target       <= training_switch ? {fcw_active[20:16] - 5'(train_down), TRAIN_FRACTION}
                                                                    : fcw_channel;
                                arithmetic_start <= 1'b1;
                                rescaled         <= 1'b0;
                            end else if (arithmetic_done && !rescaled) begin
                                gain_value       <= quotient[20] ? 20'hfffff : quotient[19:0];
                                rescaled         <= 1'b1;
                                arithmetic_start <= !training_switch;
                            end
                            if (arithmetic_done && (rescaled || training_switch)) begin
                                into_fraction <= !fractional_now && fractional_target;
                                walk_steps    <= '0;
                                phase         <= '0;
                                band_target   <= reference_band;
                                best_index    <= 2'd1;
                                best_distance <= 18'h1_ffff;
                                if (training_switch)
                                    step <= SW_CHOOSE;
                                else if (!fractional_now && fractional_target) begin
                                    step             <= SW_RESIDUE;
                                    arithmetic_start <= 1'b1;
                                end else
                                    step <= SW_WALK;
                            end
                        end

                        // Training band: the learned band whose FINE at the training FCW lands
                        // nearest mid-code, compared one band at a time
                        SW_CHOOSE: begin
                            phase <= phase + 3'd1;
                            if (phase == 3'd6) begin
                                band_target <= base_band + 5'(best_index) - 5'd1;
                                phase       <= '0;
                                if (!fractional_now) begin
                                    step             <= SW_RESIDUE;
                                    arithmetic_start <= 1'b1;
                                end else
                                    step <= SW_WALK;
                            end else if (!phase[0]) begin
                            end else if (tuned_valid[phase_band] && sum[21]) begin
                                best_distance <= accumulator;
                                best_index    <= phase[2:1];
                            end
                        end

                        // The residue that the held code stands for, signed and clamped at 0
                        SW_RESIDUE: begin
                            if (arithmetic_done) begin
                                step  <= SW_WALK;
                                phase <= '0;
                            end
                        end

                        // Move BAND one step at a time
                        // The first two phases take the step between the bands, the third tests
                        // whether it brings FINE nearer mid-code and the fourth moves FINE by it.
                        // A step learned at N that is under 8 codes is not trusted.
                        SW_WALK: begin
                            phase <= phase + 3'd1;
                            if ((phase == 3'd0 && !walk_more) || (phase == 3'd2 && !walk_nearer)) begin
                                step      <= SW_LOAD;
                                gain_load <= 1'b1;
                                phase     <= '0;
                            end else if (phase == 3'd3) begin
                                phase       <= '0;
                                walk_steps  <= walk_steps + 4'd1;
                                band_target <= walk_up ? band_target + 5'd1 : band_target - 5'd1;
                            end
                        end

                        // The gain has gone in one edge before the switch, so the first new code
                        // uses it. FINE is loaded on the switch edge itself, with BAND.
                        SW_LOAD: begin
                            filter_load <= 1'b1;
                            settle      <= 1'b1;
                            step        <= SW_APPLY;
                        end

                        SW_APPLY: begin
                            fcw_active     <= fcw_target;
                            band           <= band_target;
                            count          <= '0;
                            step           <= SW_GAIN;
                            channel_switch <= 1'b0;
                            if (training_switch)
                                state <= TRAIN;
                            else
                                state <= TRACK;
                        end

                        default: step <= SW_GAIN;
                    endcase

                    // A channel switch that loses lock before it lands goes to band search at once.
                    if (channel_switch && loss_of_lock && step != SW_APPLY)
                        restart_search();
                end

                default: state <= IDLE;
            endcase

            if (!start && state != IDLE) begin
                state          <= IDLE;
                step           <= SW_GAIN;
                channel_switch <= 1'b0;
            end
        end
    end

endmodule
