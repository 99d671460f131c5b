// Proportional-integral filter from the TDC error to the DCO FINE code.
// The integrator adds beta * error every cycle and the output adds alpha * error to it, both in
// FINE codes with 16 fractional bits, clamped to 0..255. The gear multiplies alpha by 4 and beta
// by 16 inside a settling window, or by 2 and 8 with downshift high. While run is low the
// integrator holds (or loads) and the output is the integrator plus a whole-code offset, which
// the loop-gain measurement uses. FINE is the integer part of the output plus the dither of a
// MASH 1-1 driven by its fraction.
module loop_filter #(
    parameter logic [23:0] FINE_RESET = 24'h80_0000
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              gear,
    input  logic              downshift,
    input  logic              load,
    input  logic [23:0]       load_value,
    input  logic signed [7:0] offset,
    input  logic signed [5:0] error,
    input  logic [15:0]       alpha,
    input  logic [15:0]       beta,
    output logic [23:0]       integral,
    output logic [23:0]       control,
    output logic [7:0]        fine
);

    localparam logic signed [29:0] TOP = 30'sd255 <<< 16;

    function automatic logic [23:0] clamp(input logic signed [29:0] value);
        if (value < 0)
            return '0;
        else if (value > TOP)
            return TOP[23:0];
        else
            return value[23:0];
    endfunction

    // Error times a gain word
    // The decoder saturates the error at +-16, so we form the product by shift and add of its
    // magnitude in two radix-4 digits, which is smaller than a multiplier. Errors beyond 16 are
    // never produced and are not handled.
    logic [4:0] magnitude;
    assign magnitude = error[5] ? 5'(-error) : error[4:0];

    function automatic logic signed [22:0] times_error(input logic [4:0] size, input logic negative,
                                                      input logic [15:0] gain_word);
        logic [17:0] triple;
        logic [17:0] low;
        logic [20:0] high;
        logic [20:0] sum;
        triple = 18'(gain_word) + (18'(gain_word) << 1);
        case (size[1:0])
            2'd0: low = '0;
            2'd1: low = 18'(gain_word);
            2'd2: low = 18'(gain_word) << 1;
            default: low = triple;
        endcase
        case (size[4:2])
            3'd0: high = '0;
            3'd1: high = 21'(gain_word) << 2;
            3'd2: high = 21'(gain_word) << 3;
            3'd3: high = 21'(triple) << 2;
            default: high = 21'(gain_word) << 4;
        endcase
        sum = high + 21'(low);
        return negative ? -$signed({2'b00, sum}) : $signed({2'b00, sum});
    endfunction

    // Integral path, beta is u0.16
    logic signed [22:0] integral_product;
    logic signed [26:0] integral_step;
    logic [23:0]        integral_next;

    assign integral_product = times_error(magnitude, error[5], beta);
    assign integral_step = 27'(integral_product) <<< (!gear ? 0 : downshift ? 3 : 4);

    assign integral_next = load ? load_value
                         : run ? clamp(30'($signed({1'b0, integral})) + 30'(integral_step))
                         : integral;

    // Proportional path, alpha is u4.12
    // The product is kept in its own signed net because an unsigned operand of a mux would make
    // the multiply unsigned and turn negative errors into large positive ones.
    logic signed [22:0] product;
    logic signed [28:0] proportional;
    logic [23:0]        control_next;

    assign product      = times_error(magnitude, error[5], alpha);
    assign proportional = run ? 29'(product) <<< (!gear ? 4 : downshift ? 5 : 6) : 29'(offset) <<< 16;
    assign control_next = clamp(30'($signed({1'b0, integral_next})) + 30'(proportional));

    // MASH 1-1 on the fraction
    logic [15:0]       first_residue;
    logic [15:0]       second_residue;
    logic              second_carry;
    logic [16:0]       first_sum;
    logic [16:0]       second_sum;
    logic signed [2:0] dither;
    logic signed [9:0] fine_sum;

    assign first_sum  = {1'b0, first_residue} + {1'b0, control_next[15:0]};
    assign second_sum = {1'b0, second_residue} + {1'b0, first_sum[15:0]};
    assign dither     = $signed({2'b00, first_sum[16]}) + $signed({2'b00, second_sum[16]})
                      - $signed({2'b00, second_carry});
    assign fine_sum   = $signed({2'b00, control_next[23:16]}) + {{7{dither[2]}}, dither};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral       <= FINE_RESET;
            control        <= FINE_RESET;
            first_residue  <= '0;
            second_residue <= '0;
            second_carry   <= 1'b0;
            fine           <= FINE_RESET[23:16];
        end else begin
            integral       <= integral_next;
            control        <= control_next;
            // At a rail the dither state is cleared, so FINE sits on the rail instead of toggling off it.
            if (control_next == '0 || control_next == TOP[23:0]) begin
                first_residue  <= '0;
                second_residue <= '0;
                second_carry   <= 1'b0;
            end else begin
                first_residue  <= first_sum[15:0];
                second_residue <= second_sum[15:0];
                second_carry   <= second_sum[16];
            end

            // The dither spans -1 to +2, so the sum can step past either rail.
            if (fine_sum < 0)
                fine <= 8'd0;
            else if (fine_sum > 10'sd255)
                fine <= 8'd255;
            else
                fine <= fine_sum[7:0];
        end
    end

endmodule
