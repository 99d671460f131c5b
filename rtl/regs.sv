// APB register block of the loop logic, in the CKL domain with no wait states.
// A write of an FCW outside 16.0 to 19.2 is refused with pslverr and flagged in status, and the
// loop keeps its channel. Writes to read-only or unmapped addresses also return pslverr. The
// registers run on a gated clock that only ticks for a bus access or a status event.
module regs #(
    parameter logic [2:0]  CONTROL_RESET      = 3'b000,
    parameter logic [20:0] FCW_RESET          = 21'h128000,
    parameter logic [15:0] ALPHA_RESET        = 16'd819,
    parameter logic [15:0] BETA_RESET         = 16'd197,
    parameter logic [2:0]  LMS_SHIFT_RESET    = 3'd0,
    parameter logic [4:0]  BAND_RESET         = 5'd16,
    parameter logic [23:0] FINE_RESET         = 24'h80_0000,
    parameter logic [18:0] DTC_GAIN_RESET     = 19'd179200,
    parameter logic [15:0] LOOP_GAIN_RESET    = 16'd1180
) (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Control
    output logic        start,
    output logic        preset_mode,
    output logic        preset_lms,
    output logic [20:0] fcw,
    output logic        fcw_write,
    output logic        fcw_written,
    output logic [15:0] alpha,
    output logic [15:0] beta,
    output logic [2:0]  lms_shift,
    output logic [4:0]  band_preset,
    output logic [23:0] fine_preset,
    output logic [18:0] dtc_gain_preset,
    output logic [15:0] loop_gain_nominal,

    // Status
    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        cal_fail,
    input  logic        ready,
    input  logic [3:0]  state,
    input  logic [15:0] loop_gain,
    input  logic [18:0] dtc_gain,
    input  logic [4:0]  band,
    input  logic [7:0]  fine,
    output logic        loss_seen
);

    localparam logic [7:0] ADDR_CONTROL   = 8'h00;
    localparam logic [7:0] ADDR_FCW       = 8'h04;
    localparam logic [7:0] ADDR_ALPHA     = 8'h08;
    localparam logic [7:0] ADDR_BETA      = 8'h0c;
    localparam logic [7:0] ADDR_LMS_STEP  = 8'h10;
    localparam logic [7:0] ADDR_BAND      = 8'h14;
    localparam logic [7:0] ADDR_FINE      = 8'h18;
    localparam logic [7:0] ADDR_DTC_GAIN  = 8'h1c;
    localparam logic [7:0] ADDR_LOOP_NOM  = 8'h20;
    localparam logic [7:0] ADDR_STATUS    = 8'h24;
    localparam logic [7:0] ADDR_LOOP_GAIN = 8'h28;
    localparam logic [7:0] ADDR_DTC_LEARN = 8'h2c;
    localparam logic [7:0] ADDR_TUNING    = 8'h30;

    localparam logic [20:0] FCW_LOW  = 21'h100000;  // 16.0
    localparam logic [20:0] FCW_HIGH = 21'h133333;  // 19.2

    logic write;
    logic fcw_allowed;
    logic mapped;
    logic writable;

    assign write       = psel && penable && pwrite;
    assign fcw_allowed = (pwdata[31:21] == '0) && (pwdata[20:0] >= FCW_LOW) && (pwdata[20:0] <= FCW_HIGH);
    assign pready      = 1'b1;

    always_comb begin
        mapped   = 1'b1;
        writable = 1'b1;
        case (paddr)
            ADDR_CONTROL, ADDR_FCW, ADDR_ALPHA, ADDR_BETA, ADDR_LMS_STEP, ADDR_BAND, ADDR_FINE,
            ADDR_DTC_GAIN, ADDR_LOOP_NOM, ADDR_STATUS: ;
            ADDR_LOOP_GAIN, ADDR_DTC_LEARN, ADDR_TUNING: writable = 1'b0;
            default: begin
                mapped   = 1'b0;
                writable = 1'b0;
            end
        endcase
    end

    assign pslverr = psel && penable && (!mapped || (pwrite && (!writable || (paddr == ADDR_FCW && !fcw_allowed))));

    // Writable registers and sticky status
    logic fcw_refused;
    logic cal_fail_seen;
    logic gated_clk;

    assign fcw_write = write && paddr == ADDR_FCW && fcw_allowed;

    // The clock also runs in reset, because a simulator that starts its flops at zero sees no
    // falling edge of the reset and resets them only on a clock edge.
    clock_gate register_gate (
        .clk(clk),
        .enable(!rst_n || psel || fcw_written || loss_of_lock || (cal_fail && !cal_fail_seen)),
        .gated(gated_clk)
    );

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            {preset_lms, preset_mode, start} <= CONTROL_RESET;
            fcw               <= FCW_RESET;
            fcw_written       <= 1'b0;
            alpha             <= ALPHA_RESET;
            beta              <= BETA_RESET;
            lms_shift         <= LMS_SHIFT_RESET;
            band_preset       <= BAND_RESET;
            fine_preset       <= FINE_RESET;
            dtc_gain_preset   <= DTC_GAIN_RESET;
            loop_gain_nominal <= LOOP_GAIN_RESET;
            loss_seen         <= 1'b0;
            fcw_refused       <= 1'b0;
            cal_fail_seen     <= 1'b0;
        end else begin
            fcw_written <= 1'b0;
            if (write) begin
                case (paddr)
                    ADDR_CONTROL:  {preset_lms, preset_mode, start} <= pwdata[2:0];
                    ADDR_FCW: begin
                        if (fcw_allowed) begin
                            fcw         <= pwdata[20:0];
                            fcw_written <= 1'b1;
                        end
                    end
                    ADDR_ALPHA:    alpha             <= pwdata[15:0];
                    ADDR_BETA:     beta              <= pwdata[15:0];
                    ADDR_LMS_STEP: lms_shift         <= pwdata[2:0];
                    ADDR_BAND:     band_preset       <= pwdata[4:0];
                    ADDR_FINE:     fine_preset       <= pwdata[23:0];
                    ADDR_DTC_GAIN: dtc_gain_preset   <= pwdata[18:0];
                    ADDR_LOOP_NOM: loop_gain_nominal <= pwdata[15:0];
                    default: ;
                endcase
            end

            // Sticky bits set by events and cleared by writing one
            if (loss_of_lock)
                loss_seen <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[8])
                loss_seen <= 1'b0;
            if (write && paddr == ADDR_FCW && !fcw_allowed)
                fcw_refused <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[9])
                fcw_refused <= 1'b0;
            if (cal_fail)
                cal_fail_seen <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[10])
                cal_fail_seen <= 1'b0;
        end
    end

    // Read back
    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CONTROL:   prdata[2:0]   = {preset_lms, preset_mode, start};
            ADDR_FCW:       prdata[20:0]  = fcw;
            ADDR_ALPHA:     prdata[15:0]  = alpha;
            ADDR_BETA:      prdata[15:0]  = beta;
            ADDR_LMS_STEP:  prdata[2:0]   = lms_shift;
            ADDR_BAND:      prdata[4:0]   = band_preset;
            ADDR_FINE:      prdata[23:0]  = fine_preset;
            ADDR_DTC_GAIN:  prdata[18:0]  = dtc_gain_preset;
            ADDR_LOOP_NOM:  prdata[15:0]  = loop_gain_nominal;
            ADDR_STATUS:    prdata[19:0]  = {state, 5'd0, cal_fail_seen, fcw_refused, loss_seen,
                                             5'd0, ready, cal_fail, lock};
            ADDR_LOOP_GAIN: prdata[15:0]  = loop_gain;
            ADDR_DTC_LEARN: prdata[18:0]  = dtc_gain;
            ADDR_TUNING:    prdata[15:0]  = {fine, 3'd0, band};
            default: ;
        endcase
    end

endmodule
