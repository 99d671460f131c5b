// Restoring divider, one quotient bit a cycle, shared by the sequencer's rescaling steps.
// A zero divisor gives an all-ones quotient.
module serial_divide #(
    parameter int WIDTH = 40
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] bits_left;
    logic [WIDTH-1:0] denominator;
    logic [$clog2(WIDTH+1)-1:0] count;
    logic [WIDTH:0] trial;

    assign trial = {remainder, bits_left[WIDTH-1]} - {1'b0, denominator};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder   <= '0;
            bits_left   <= '0;
            denominator <= '0;
            quotient    <= '0;
            count       <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder   <= '0;
                bits_left   <= dividend;
                denominator <= divisor;
                quotient    <= '0;
                count       <= ($clog2(WIDTH+1))'(WIDTH);
                busy        <= 1'b1;
            end else if (busy) begin
                if (denominator == '0) begin
                    quotient <= '1;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    if (!trial[WIDTH]) begin
                        remainder <= trial[WIDTH-1:0];
                        quotient  <= {quotient[WIDTH-2:0], 1'b1};
                    end else begin
                        remainder <= {remainder[WIDTH-2:0], bits_left[WIDTH-1]};
                        quotient  <= {quotient[WIDTH-2:0], 1'b0};
                    end
                    bits_left <= bits_left << 1;
                    count     <= count - 1'b1;
                    if (count == 1) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
