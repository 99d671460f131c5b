// Lock and loss-of-lock detection, and the settling window after a switch.
// Lock is declared after 128 cycles in a row within +-2 codes and loss of lock after 16 cycles in
// a row at full scale or with FINE at a rail. An FCW write (drop) clears lock on its own edge and
// starts the 500-cycle limit while the switch is computed, and the ordinary loss detector stays
// armed meanwhile. The settle pulse then opens the window in which loss of lock is blanked and
// the gear and coarse phase run; it closes once 64 cycles have passed and the error has held
// within +-2 codes for 16 cycles, or at the limit, which counts as loss of lock.
module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              active,
    input  logic              drop,
    input  logic              settle,
    input  logic signed [5:0] error,
    input  logic [7:0]        fine,
    output logic              lock,
    output logic              loss_of_lock,
    output logic              settling
);

    localparam int LOCK_CYCLES    = 128;
    localparam int LOSS_CYCLES    = 16;
    localparam int SETTLE_MINIMUM = 64;
    localparam int SETTLE_WINDOW  = 16;
    localparam int SETTLE_LIMIT   = 500;

    logic in_window;
    logic bad;

    assign in_window = (error >= -6'sd2) && (error <= 6'sd2);
    assign bad       = (error == 6'sd16) || (error == -6'sd16) || (fine == 8'd0) || (fine == 8'd255);

    logic [7:0] window_count;
    logic [4:0] bad_count;
    logic [6:0] settle_count;
    logic [8:0] limit_count;
    logic       pending;
    logic       limit_reached;

    assign limit_reached = (pending || settling) && (limit_count + 9'd1 >= 9'(SETTLE_LIMIT));

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            window_count <= '0;
            bad_count    <= '0;
            settle_count <= '0;
            limit_count  <= '0;
            pending      <= 1'b0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            settling     <= 1'b0;
        end else if (!active) begin
            window_count <= '0;
            bad_count    <= '0;
            settle_count <= '0;
            limit_count  <= '0;
            pending      <= 1'b0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            settling     <= 1'b0;
        end else if (drop) begin
            // The write's own cycle counts, so the sticky flag shows loss 500 cycles after it
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            pending      <= 1'b1;
            limit_count  <= 9'd1;
        end else if (settle) begin
            // A settle after a write keeps the limit counted from the write
            window_count <= '0;
            bad_count    <= '0;
            settle_count <= '0;
            if (!pending)
                limit_count <= '0;
            else
                limit_count <= limit_count + 9'd1;
            pending      <= 1'b0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            settling     <= 1'b1;
        end else begin
            // Run lengths
            if (!in_window)
                window_count <= '0;
            else if (window_count != 8'hff)
                window_count <= window_count + 8'd1;

            if (!bad)
                bad_count <= '0;
            else if (bad_count != 5'h1f)
                bad_count <= bad_count + 5'd1;

            if (pending || settling)
                limit_count <= limit_count + 9'd1;
            if (settling && settle_count != 7'h7f)
                settle_count <= settle_count + 7'd1;

            loss_of_lock <= 1'b0;
            if (limit_reached) begin
                settling     <= 1'b0;
                pending      <= 1'b0;
                loss_of_lock <= 1'b1;
            end else if (settling) begin
                if ({1'b0, settle_count} + 8'd1 >= 8'(SETTLE_MINIMUM) && in_window
                        && window_count + 8'd1 >= 8'(SETTLE_WINDOW))
                    settling <= 1'b0;
            end else if (bad && bad_count + 5'd1 >= 5'(LOSS_CYCLES)) begin
                loss_of_lock <= 1'b1;
                lock         <= 1'b0;
                bad_count    <= '0;
                pending      <= 1'b0;
            end else if (!pending && in_window && window_count + 8'd1 >= 8'(LOCK_CYCLES)) begin
                lock <= 1'b1;
            end
        end
    end

endmodule
