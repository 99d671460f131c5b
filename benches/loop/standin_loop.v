// Loop of behavioural stand-ins around the RTL, run in Icarus alone.
`timescale 1ps/1fs

module standin_loop #(
    parameter TUNING_FILE = "tuning.txt",
    parameter LOG_FILE = "divider.txt",
    parameter PHASE_FILE = "phase.txt",
    parameter real FIRST_EDGE_PS = 1000.0,
    parameter real REF_PS = 1000.0,
    parameter real DTC_OFFSET_PS = 150.0,
    parameter real DTC_STEP_PS = 0.5,
    parameter real TDC_STEP_PS = 3.0,
    parameter integer CYCLES = 200,
    parameter logic [20:0] FCW = 21'h133333,
    parameter logic [4:0] BAND = 5'd16,
    parameter logic [7:0] FINE = 8'd128,
    parameter logic [18:0] DTC_GAIN = 19'd106667
);

    reg ref_clock = 1'b0;
    reg ckl = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [31:0] q = '0;
    wire stop, divider;
    wire [4:0] band;
    wire [7:0] fine;
    wire [9:0] dtc_code;
    wire [2:0] p;
    wire signed [5:0] error;
    wire stop_missing;
    real start_ps, stop_ps;
    integer phase_log;

    rxpll_logic #(
        .FCW_PRESET(FCW), .BAND_PRESET(BAND), .FINE_PRESET(FINE), .DTC_GAIN_PRESET(DTC_GAIN)
    ) core (
        .ckl(ckl), .rst_n(rst_n), .stop(stop), .q(q), .we(1'b0), .addr(4'd0), .wdata(32'd0),
        .band(band), .fine(fine), .dtc_code(dtc_code), .p(p), .error(error),
        .stop_missing(stop_missing)
    );

    loop_dco_model #(
        .TUNING_FILE(TUNING_FILE), .LOG_FILE(LOG_FILE), .FIRST_EDGE_PS(FIRST_EDGE_PS)
    ) oscillator (
        .band(band), .fine(fine), .p(p), .divider(divider), .stop(stop)
    );

    // REF, CKL and reset
    initial begin
        phase_log = $fopen(PHASE_FILE, "w");
        #1 rst_n = 1'b0;
        #(REF_PS / 2) rst_n = 1'b1;
        #(REF_PS / 2);
        repeat (CYCLES) begin
            ref_clock = 1'b1;
            start <= #(DTC_OFFSET_PS + dtc_code * DTC_STEP_PS) 1'b1;
            #2000 ref_clock = 1'b0;
            ckl = 1'b1;
            #2000 ckl = 1'b0;
            start = 1'b0;
        end
        $fclose(phase_log);
        $finish;
    end

    // TDC
    // Both edges are captured after REF rises and the latches decide once both have arrived.
    reg start_seen = 1'b0;
    reg stop_seen = 1'b0;

    always @(posedge ref_clock) begin
        start_seen = 1'b0;
        stop_seen = 1'b0;
    end

    always @(posedge start) begin
        start_ps = $realtime;
        start_seen = 1'b1;
        if (stop_seen)
            decide();
    end

    always @(posedge stop) begin
        stop_ps = $realtime;
        stop_seen = 1'b1;
        if (start_seen)
            decide();
    end

    task automatic decide();
        for (int i = 0; i < 32; i++)
            q[i] = (stop_ps - start_ps) > (4 * (i % 8) + i / 8) * TDC_STEP_PS;
        $fdisplay(phase_log, "%0.4f %0.4f %0d %0d %0d %0d", start_ps, stop_ps, fine, dtc_code, p, error);
    endtask

    always @(negedge ckl) q = '0;

endmodule
