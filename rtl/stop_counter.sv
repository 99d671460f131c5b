// Divider cycle count carried from the STOP domain into the CKL domain.
// A 4-bit Gray counter advances on every STOP edge, so a CKL sample that lands on a change
// reads either the old count or the new one. Two CKL flops resynchronise it, and the count is
// converted to binary only after the second flop.
module stop_counter (
    input  logic       stop,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] count
);

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int i = 2; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [3:0] binary_to_gray(input logic [3:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // STOP domain
    logic [3:0] gray;

    always_ff @(posedge stop or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= binary_to_gray(gray_to_binary(gray) + 4'd1);
    end

    // CKL domain
    logic [3:0] first_sample;
    logic [3:0] second_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_sample  <= '0;
            second_sample <= '0;
        end else begin
            first_sample  <= gray;
            second_sample <= first_sample;
        end
    end

    assign count = gray_to_binary(second_sample);

endmodule
