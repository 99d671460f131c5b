// Event-driven oscillator, divider and retimer for the loop's settling run.
// Every DCO period comes from a table of measured tuning, looked up at each edge with the
// BAND and FINE codes of that moment. The divider counts 16 + P edges, loading P at its own
// output edge, and STOP follows the retimer's capturing edge by the retimer's clock-to-Q.
`timescale 1ps/1fs

module loop_dco_model #(
    parameter TUNING_FILE = "tuning.txt",
    parameter LOG_FILE = "divider.txt",
    parameter real FIRST_EDGE_PS = 1000.0,
    parameter real MMD_PS = 50.0,
    parameter real RETIME_PERIODS = 0.5,
    parameter real CKQ_PS = 20.0,
    parameter real STOP_HIGH_PERIODS = 4.0
) (
    input  wire [4:0] band,
    input  wire [7:0] fine,
    input  wire [2:0] p,
    output reg        divider,
    output reg        stop
);

    real period_ps [0:8191];
    real edge_ps;
    real now_ps;
    integer remaining;
    integer modulus;
    integer divisions;
    integer file;
    integer log;
    integer read_band, read_fine, found;
    real read_period;

    // Tuning table
    initial begin
        for (int i = 0; i < 8192; i++)
            period_ps[i] = 0.0;
        file = $fopen(TUNING_FILE, "r");
        if (file == 0) begin
            $display("loop_dco_model: cannot open %s", TUNING_FILE);
            $finish;
        end
        found = 3;
        while (found == 3) begin
            found = $fscanf(file, "%d %d %f\n", read_band, read_fine, read_period);
            if (found == 3)
                period_ps[read_band * 256 + read_fine] = read_period;
        end
        $fclose(file);
        log = $fopen(LOG_FILE, "w");
    end

    function automatic real period_now();
        real value;
        value = period_ps[{band, fine}];
        if (value <= 0.0) begin
            $fdisplay(log, "missing tuning at band %0d fine %0d", band, fine);
            $fflush(log);
            value = 1.0e6;
        end
        return value;
    endfunction

    // Divider load
    // The MMD's register takes P at the output edge, so the modulus holds for the whole division.
    always @(posedge divider) begin
        modulus = 16 + p;
        remaining = modulus;
    end

    // DCO edges
    initial begin
        divider = 1'b0;
        stop = 1'b0;
        remaining = 0;
        divisions = 0;
        edge_ps = FIRST_EDGE_PS;
        forever begin
            now_ps = $realtime;
            #(edge_ps - now_ps);
            if (remaining > 0)
                remaining = remaining - 1;
            if (remaining == 0) begin
                if (MMD_PS >= period_now())
                    $fdisplay(log, "MMD delay above one period at %0.3f", edge_ps);
                divider <= #(MMD_PS) 1'b1;
                divider <= #(MMD_PS + STOP_HIGH_PERIODS * period_now()) 1'b0;
                stop <= #(RETIME_PERIODS * period_now() + CKQ_PS) 1'b1;
                stop <= #((RETIME_PERIODS + STOP_HIGH_PERIODS) * period_now() + CKQ_PS) 1'b0;
                $fdisplay(log, "%0.4f %0d %0d %0d %0d", edge_ps, divisions, modulus, band, fine);
                $fflush(log);
                divisions = divisions + 1;
                remaining = -1;
            end
            edge_ps = edge_ps + period_now();
        end
    end

endmodule
