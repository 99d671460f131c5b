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
// | 3 .. 34              | q[31:0]     | 21 .. 25             | band[4:0]     |
// |                      |             | 26 .. 31             | error[5:0]    |
// |                      |             | 32                   | stop_missing  |
//
// In Verilog these are clocks = {rst_n, ckl, stop}, q, codes = {p, dtc_code, fine, band} and
// status = {error, stop_missing}. The write port is tied off. Presets are raw register words
// and can be overridden when the wrapper is compiled (iverilog -P rxpll_cosim.FCW=1181696).
//
// Every adc_bridge into this model needs in_low equal to in_high. A level between them reaches
// Icarus as x, and a 0-x-1 edge on ckl clocks the logic twice.
`timescale 1ps/1fs

module rxpll_cosim #(
    parameter logic [20:0] FCW         = 21'h128000,  // 18.5
    parameter logic [4:0]  BAND        = 5'd16,
    parameter logic [7:0]  FINE        = 8'd128,
    parameter logic [18:0] DTC_GAIN    = 19'd179200,  // 700.0
    parameter logic [15:0] ALPHA       = 16'd819,     // 0.200
    parameter logic [15:0] BETA        = 16'd197,     // 0.0030
    parameter logic        LOOP_ENABLE = 1'b1
) (
    input  logic [2:0]  clocks,
    input  logic [31:0] q,
    output logic [25:0] codes,
    output logic [6:0]  status
);

    logic [4:0]        band;
    logic [7:0]        fine;
    logic [9:0]        dtc_code;
    logic [2:0]        p;
    logic signed [5:0] error;
    logic              stop_missing;

    rxpll_logic #(
        .FCW_PRESET(FCW),
        .BAND_PRESET(BAND),
        .FINE_PRESET(FINE),
        .DTC_GAIN_PRESET(DTC_GAIN),
        .ALPHA_PRESET(ALPHA),
        .BETA_PRESET(BETA),
        .LOOP_ENABLE_PRESET(LOOP_ENABLE)
    ) logic_core (
        .ckl(clocks[1]),
        .rst_n(clocks[2]),
        .stop(clocks[0]),
        .q(q),
        .we(1'b0),
        .addr(4'd0),
        .wdata(32'd0),
        .band(band),
        .fine(fine),
        .dtc_code(dtc_code),
        .p(p),
        .error(error),
        .stop_missing(stop_missing)
    );

    assign codes  = {p, dtc_code, fine, band};
    assign status = {error, stop_missing};

endmodule
