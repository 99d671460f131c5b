// Loop logic as the loop bench runs it in d_cosim, with the oscillator model when asked.
// The logic comes out of reset holding the loop at its presets (preset mode, not started), and
// the bench starts it over APB so that the first filter step lands on CKL edge ENABLE_CYCLE + 1.
// The DTC code can be offset by CODE_STEP from CKL edge STEP_CYCLE on, which makes the phase step.
`timescale 1ps/1fs

module loop_top #(
    parameter logic [20:0] FCW = 21'h133333,
    parameter logic [4:0]  BAND = 5'd16,
    parameter logic [23:0] FINE = 24'h80_0000,
    parameter logic [18:0] DTC_GAIN = 19'd179200,
    parameter logic [15:0] ALPHA = 16'd819,
    parameter logic [15:0] BETA = 16'd197,
    parameter integer ENABLE_CYCLE = 6,
    parameter integer STEP_CYCLE = 1000000,
    parameter integer CODE_STEP = 0,
    parameter real RESET_PS = 500.0,
    parameter BEHAVIOURAL_DCO = 0,
    parameter TUNING_FILE = "tuning.txt",
    parameter DIVIDER_LOG = "divider.txt",
    parameter LOGIC_LOG = "logic.txt",
    parameter real FIRST_EDGE_PS = 1000.0,
    parameter real MMD_PS = 50.0,
    parameter real RETIME_PERIODS = 0.5,
    parameter real CKQ_PS = 20.0
) (
    input  wire        ckl,
    input  wire        stop_in,
    input  wire [31:0] q,
    input  wire        sq,
    output wire        stop_out,
    output wire [9:0]  code,
    output wire [7:0]  fine,
    output wire [4:0]  band,
    output wire [2:0]  p
);

    reg rst_n = 1'b1;
    reg psel = 1'b0;
    reg penable = 1'b0;
    integer cycle = -1;
    integer log;
    wire [9:0] dtc_code;
    wire [31:0] prdata;
    wire pready;
    wire pslverr;
    wire bypass;
    wire enb;
    wire lock;
    wire loss_of_lock;
    wire cal_fail;
    wire stop;

    initial begin
        log = $fopen(LOGIC_LOG, "w");
        #1 rst_n = 1'b0;
        #(RESET_PS) rst_n = 1'b1;
    end

    rxpll_logic #(
        .CONTROL_PRESET(3'b010),
        .FCW_PRESET(FCW),
        .BAND_PRESET(BAND),
        .FINE_PRESET(FINE),
        .DTC_GAIN_PRESET(DTC_GAIN),
        .ALPHA_PRESET(ALPHA),
        .BETA_PRESET(BETA)
    ) core (
        .ckl(ckl),
        .rst_n(rst_n),
        .stop(stop),
        .sq(sq),
        .q(q),
        .psel(psel),
        .penable(penable),
        .pwrite(1'b1),
        .paddr(8'h00),
        .pwdata(32'h0000_0003),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .band(band),
        .fine(fine),
        .dtc_code(dtc_code),
        .p(p),
        .bypass(bypass),
        .enb(enb),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail)
    );

    // Code offset for the phase step
    reg [9:0] offset = 10'd0;
    assign code = dtc_code + offset;

    // Start through APB, written at CKL edge ENABLE_CYCLE - 1, because the sequencer takes one
    // more edge to let the filter run. The step lands on the same CKL edge as the code that it
    // offsets. One log line a CKL edge, once the logic has settled.
    always @(posedge ckl) begin
        cycle = cycle + 1;
        psel <= (cycle + 3 == ENABLE_CYCLE) || (cycle + 2 == ENABLE_CYCLE);
        penable <= (cycle + 2 == ENABLE_CYCLE);
        if (cycle == STEP_CYCLE)
            offset <= CODE_STEP;
        #100 $fdisplay(log, "%0d %0.3f %0d %0d %0d %0d %0d %0d %0d", cycle, $realtime, band, fine, code, p,
                       core.error, core.stop_missing, core.filter.control);
        $fflush(log);
    end

    generate
        if (BEHAVIOURAL_DCO) begin : model
            loop_dco_model #(
                .TUNING_FILE(TUNING_FILE),
                .LOG_FILE(DIVIDER_LOG),
                .FIRST_EDGE_PS(FIRST_EDGE_PS),
                .MMD_PS(MMD_PS),
                .RETIME_PERIODS(RETIME_PERIODS),
                .CKQ_PS(CKQ_PS)
            ) oscillator (
                .band(band),
                .fine(fine),
                .p(p),
                .divider(),
                .stop(stop)
            );
        end else begin : analog
            assign stop = stop_in;
        end
    endgenerate

    assign stop_out = stop;

endmodule
