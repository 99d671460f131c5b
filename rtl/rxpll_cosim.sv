// Icarus wrapper of rxpll_logic for ngspice's d_cosim.
//
// The ivlng shim passes each port through one 32-bit VPI word, so no port may be wider than
// 32 bits. ngspice still sees one input vector and one output vector, the ports concatenated
// in the order below, each port MSB first.
//
// | d_cosim input index  | signal      | d_cosim output index | signal        |
// |----------------------|-------------|----------------------|---------------|
// | 0                    | rst_n       | 0 .. 2               | p[2:0]        |
// | 1                    | ckl         | 3 .. 12              | dtc_code[9:0] |
// | 2                    | stop        | 13 .. 20             | fine[7:0]     |
// | 3                    | sq          | 21 .. 25             | band[4:0]     |
// | 4 .. 35              | q[31:0]     | 26 .. 31             | error[5:0]    |
// |                      |             | 32                   | stop_missing  |
// |                      |             | 33                   | bypass        |
// |                      |             | 34                   | enb           |
// |                      |             | 35                   | lock          |
//
// The APB port is tied off, so the logic runs from its presets. By default it comes out of reset
// tracking in preset mode. Presets are raw register words and can be overridden when the wrapper
// is compiled (iverilog -P rxpll_cosim.FCW=1181696).
//
// Every adc_bridge into this model needs in_low equal to in_high. A level between them reaches
// Icarus as x, and a 0-x-1 edge on ckl clocks the logic twice.
`timescale 1ps/1fs

module rxpll_cosim #(
    parameter logic [2:0]  CONTROL  = 3'b011,
    parameter logic [20:0] FCW      = 21'h128000,  // 18.5
    parameter logic [4:0]  BAND     = 5'd16,
    parameter logic [23:0] FINE     = 24'h80_0000, // 128.0
    parameter logic [18:0] DTC_GAIN = 19'd179200,  // 700.0
    parameter logic [15:0] ALPHA    = 16'd819,     // 0.200
    parameter logic [15:0] BETA     = 16'd197      // 0.0030
) (
    input  logic [3:0]  clocks,
    input  logic [31:0] q,
    output logic [25:0] codes,
    output logic [9:0]  status
);

    logic [4:0]  band;
    logic [7:0]  fine;
    logic [9:0]  dtc_code;
    logic [2:0]  p;
    logic        bypass;
    logic        enb;
    logic        lock;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        loss_of_lock;
    logic        cal_fail;
    /* verilator lint_on UNUSEDSIGNAL */

    rxpll_logic #(
        .CONTROL_PRESET(CONTROL),
        .FCW_PRESET(FCW),
        .BAND_PRESET(BAND),
        .FINE_PRESET(FINE),
        .DTC_GAIN_PRESET(DTC_GAIN),
        .ALPHA_PRESET(ALPHA),
        .BETA_PRESET(BETA)
    ) logic_core (
        .ckl(clocks[2]),
        .rst_n(clocks[3]),
        .stop(clocks[1]),
        .sq(clocks[0]),
        .q(q),
        .psel(1'b0),
        .penable(1'b0),
        .pwrite(1'b0),
        .paddr(8'd0),
        .pwdata(32'd0),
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

    assign codes  = {p, dtc_code, fine, band};
    assign status = {logic_core.error, logic_core.stop_missing, bypass, enb, lock};

endmodule
