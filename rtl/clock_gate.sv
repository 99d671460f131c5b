// Integrated clock gate: gated follows clk while enable, sampled with clk low, is high.
// Synthesis takes the kit's gate cell, simulation a latch and an AND.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R gate (
        .CLK(clk),
        .ENA(enable),
        .SE(1'b0),
        .GCLK(gated)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk && enable_latched;
`endif

endmodule
