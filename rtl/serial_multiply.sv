// Two's complement shift-and-add multiplier, one multiplier bit a cycle, whose product can then be
// divided in place by a restoring division, one quotient bit a cycle. The sequencer uses it for
// every product and every quotient it needs, one at a time. The product shifts right through
// the working register as the multiplier's bits are used, and the quotient shifts in behind the
// product's low bits, with the remainder above it.
module serial_multiply #(
    parameter int WIDTH_A        = 20,
    parameter int WIDTH_B        = 22,
    parameter int QUOTIENT_WIDTH = 21
) (
    input  logic                              clk,
    input  logic                              rst_n,
    input  logic                              start,
    input  logic                              divide,
    input  logic signed [WIDTH_A-1:0]         multiplicand,
    input  logic signed [WIDTH_B-1:0]         multiplier,
    // The divisor is read during the division, so it must be held from start to done.
    input  logic        [WIDTH_A:0]           divisor,
    output logic                              busy,
    output logic                              done,
    output logic signed [WIDTH_A+WIDTH_B-1:0] product,
    output logic        [QUOTIENT_WIDTH-1:0]  quotient
);

    localparam int WORK_WIDTH      = WIDTH_A + WIDTH_B + 1;
    localparam int REMAINDER_WIDTH = WIDTH_A + 1;
    localparam int COUNT_WIDTH     = $clog2((WIDTH_B > QUOTIENT_WIDTH ? WIDTH_B : QUOTIENT_WIDTH) + 1);

    logic signed [WIDTH_A-1:0]  operand;
    logic        [WORK_WIDTH-1:0] work;
    logic        [COUNT_WIDTH-1:0] count;
    logic                       divide_next;
    logic                       dividing;

    // Adder
    // The multiplication adds or subtracts the multiplicand, and the division subtracts the
    // divisor, through the same adder.
    logic [WIDTH_A+1:0] addend;
    logic [WIDTH_A+1:0] augend;
    logic               subtract;
    logic [WIDTH_A+1:0] total;

    assign total = addend + (augend ^ {(WIDTH_A+2){subtract}}) + (WIDTH_A+2)'(subtract);

    // Multiplication step
    // The last bit of the multiplier weighs -2^(WIDTH_B-1).
    logic signed [WIDTH_A:0]    upper;
    logic signed [WIDTH_A:0]    partial;

    assign upper   = $signed(work[WORK_WIDTH-1:WIDTH_B]);
    assign partial = !work[0] ? upper : $signed(total[WIDTH_A:0]);

    // Division step
    // The remainder sits above the last QUOTIENT_WIDTH bits. The product must not be negative and
    // must be below 2^(REMAINDER_WIDTH + QUOTIENT_WIDTH - 1). The quotient's top bit is then set
    // exactly when floor(product / divisor) reaches 2^(QUOTIENT_WIDTH - 1), so it serves as an
    // overflow flag, and below that the quotient is exact. A zero divisor gives all ones.
    logic [REMAINDER_WIDTH-1:0] remainder;
    logic                       next_bit;
    logic [REMAINDER_WIDTH:0]   trial;

    assign remainder = work[REMAINDER_WIDTH+QUOTIENT_WIDTH-1:QUOTIENT_WIDTH];
    assign next_bit  = work[QUOTIENT_WIDTH-1];
    assign trial     = total[REMAINDER_WIDTH:0];

    assign addend   = dividing ? {remainder, next_bit} : {upper[WIDTH_A], upper};
    assign augend   = dividing ? {1'b0, divisor} : (WIDTH_A+2)'(operand);
    assign subtract = dividing || count == 1;

    assign product  = work[WIDTH_A+WIDTH_B-1:0];
    assign quotient = work[QUOTIENT_WIDTH-1:0];

    // Control
    // The working registers are loaded at start and read only once done, so they have no reset.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            dividing <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                dividing <= 1'b0;
                busy     <= 1'b1;
            end else if (busy && count == 1) begin
                if (!dividing && divide_next) begin
                    dividing <= 1'b1;
                end else begin
                    dividing <= 1'b0;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

    // Working registers
    always_ff @(posedge clk) begin
        if (start) begin
            operand     <= multiplicand;
            work        <= {{(WIDTH_A+1){1'b0}}, multiplier};
            count       <= COUNT_WIDTH'(WIDTH_B);
            divide_next <= divide;
        end else if (busy && !dividing) begin
            work  <= {partial[WIDTH_A], partial, work[WIDTH_B-1:1]};
            count <= (count == 1 && divide_next) ? COUNT_WIDTH'(QUOTIENT_WIDTH) : count - 1'b1;
        end else if (busy) begin
            if (!trial[REMAINDER_WIDTH])
                work[REMAINDER_WIDTH+QUOTIENT_WIDTH-1:0] <= {trial[REMAINDER_WIDTH-1:0], work[QUOTIENT_WIDTH-2:0], 1'b1};
            else
                work[REMAINDER_WIDTH+QUOTIENT_WIDTH-1:0] <= {work[REMAINDER_WIDTH+QUOTIENT_WIDTH-2:0], 1'b0};
            count <= count - 1'b1;
        end
    end

endmodule
