// Testbench for lock_detect
`timescale 1ps/1fs

module lock_detect_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              active = 1'b0;
    logic              drop = 1'b0;
    logic              settle = 1'b0;
    logic signed [5:0] error = 6'sd10;
    logic [7:0]        fine = 8'd128;
    logic              lock;
    logic              loss_of_lock;
    logic              settling;

    lock_detect dut (
        .clk(clk),
        .rst_n(rst_n),
        .active(active),
        .drop(drop),
        .settle(settle),
        .error(error),
        .fine(fine),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .settling(settling)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    int losses;

    // Apply cycles of one error and FINE, counting loss-of-lock pulses
    task automatic run(input int cycles, input logic signed [5:0] value, input logic [7:0] code);
        for (int k = 0; k < cycles; k++) begin
            @(negedge clk);
            error = value;
            fine  = code;
            @(posedge clk);
            #1;
            if (loss_of_lock)
                losses++;
        end
    endtask

    task automatic pulse_settle();
        @(negedge clk);
        settle = 1'b1;
        @(posedge clk);
        #1;
        settle = 1'b0;
    endtask

    task automatic pulse_drop();
        @(negedge clk);
        drop = 1'b1;
        @(posedge clk);
        #1;
        drop = 1'b0;
    endtask

    // Cycles from the settle pulse until settling falls, at most limit
    int settled_after;

    task automatic settle_run(input int first_good, input int limit);
        losses = 0;
        pulse_settle();
        settled_after = -1;
        for (int j = 1; j <= limit; j++) begin
            run(1, (j >= first_good) ? 6'sd1 : -6'sd16, 8'd128);
            if (!settling && settled_after < 0)
                settled_after = j;
        end
    endtask

    initial begin
        // The detector resets on a clock edge.
        #100;
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        active = 1'b1;
        losses = 0;

        start_case("lock_detect locks after exactly 128 cycles within +-2 codes");
        run(127, 6'sd2, 8'd128);
        expect_true(!lock, "lock after 127 cycles");
        run(1, -6'sd2, 8'd128);
        expect_true(lock, "no lock after 128 cycles");
        end_case();

        start_case("lock_detect one sample at 3 codes restarts the count");
        active = 1'b0;
        run(1, 6'sd0, 8'd128);
        active = 1'b1;
        run(100, 6'sd1, 8'd128);
        run(1, 6'sd3, 8'd128);
        run(127, 6'sd1, 8'd128);
        expect_true(!lock, "locked across a sample at 3");
        run(1, 6'sd1, 8'd128);
        expect_true(lock, "no lock 128 cycles after the sample at 3");
        end_case();

        start_case("lock_detect loss of lock after exactly 16 cycles at full scale, either sign");
        losses = 0;
        run(15, 6'sd16, 8'd128);
        expect_true(lock && losses == 0, $sformatf("lock %0d losses %0d after 15", lock, losses));
        run(1, 6'sd16, 8'd128);
        expect_true(!lock && losses == 1, $sformatf("lock %0d losses %0d after 16", lock, losses));
        run(128, 6'sd0, 8'd128);
        losses = 0;
        run(15, -6'sd16, 8'd128);
        run(1, 6'sd0, 8'd128);
        run(15, -6'sd16, 8'd128);
        expect_true(losses == 0, "loss of lock from two runs of 15");
        run(1, -6'sd16, 8'd128);
        expect_true(losses == 1, "no loss of lock at -16");
        end_case();

        start_case("lock_detect loss of lock after 16 cycles with FINE at either rail");
        losses = 0;
        run(16, 6'sd0, 8'd255);
        expect_true(losses == 1, $sformatf("FINE 255: %0d losses", losses));
        losses = 0;
        run(15, 6'sd0, 8'd0);
        run(1, 6'sd0, 8'd1);
        run(15, 6'sd0, 8'd254);
        expect_true(losses == 0, $sformatf("FINE off the rail: %0d losses", losses));
        run(16, 6'sd0, 8'd0);
        expect_true(losses == 1, $sformatf("FINE 0: %0d losses", losses));
        end_case();

        start_case("lock_detect a settle pulse drops lock and blanks loss of lock while settling");
        run(130, 6'sd0, 8'd128);
        expect_true(lock, "no lock before the settle pulse");
        losses = 0;
        pulse_settle();
        expect_true(!lock && settling, $sformatf("lock %0d settling %0d", lock, settling));
        run(40, 6'sd16, 8'd255);
        expect_true(losses == 0 && settling, $sformatf("losses %0d settling %0d", losses, settling));
        end_case();

        start_case("lock_detect settling ends at 64 cycles when the error is within +-2 from the start");
        settle_run(1, 200);
        expect_true(settled_after == 64 && losses == 0, $sformatf("ended after %0d, losses %0d", settled_after, losses));
        end_case();

        start_case("lock_detect settling ends once the error has held within +-2 for 16 cycles");
        settle_run(100, 200);
        expect_true(settled_after == 115 && losses == 0, $sformatf("ended after %0d, losses %0d", settled_after, losses));
        end_case();

        start_case("lock_detect settling times out at 500 cycles with loss of lock");
        settle_run(1000, 520);
        expect_true(settled_after == 500 && losses == 1, $sformatf("ended after %0d, losses %0d", settled_after, losses));
        end_case();

        start_case("lock_detect an FCW write drops lock on its own edge, and full scale before the settle is loss of lock");
        run(130, 6'sd0, 8'd128);
        expect_true(lock, "no lock before the write");
        losses = 0;
        pulse_drop();
        expect_true(!lock && !settling && losses == 0, $sformatf("lock %0d settling %0d", lock, settling));
        run(130, 6'sd0, 8'd128);
        expect_true(!lock, "lock came back before the settle");
        run(15, -6'sd16, 8'd128);
        expect_true(losses == 0, $sformatf("%0d losses after 15 cycles at full scale", losses));
        run(1, -6'sd16, 8'd128);
        expect_true(losses == 1, $sformatf("%0d losses after 16 cycles at full scale", losses));
        end_case();

        start_case("lock_detect the 500-cycle limit counts from the write, with the settle 112 cycles later");
        run(130, 6'sd0, 8'd128);
        losses = 0;
        pulse_drop();
        run(111, 6'sd0, 8'd128);
        pulse_settle();
        expect_true(settling && !lock, $sformatf("settling %0d lock %0d", settling, lock));
        settled_after = -1;
        for (int j = 113; j <= 520; j++) begin
            run(1, 6'sd16, 8'd128);
            if (losses != 0 && settled_after < 0)
                settled_after = j;
        end
        expect_true(settled_after == 499 && losses == 1 && !settling,
                    $sformatf("loss at edge %0d after the write, %0d losses", settled_after, losses));
        end_case();

        start_case("lock_detect inactive clears lock and counts");
        run(130, 6'sd0, 8'd128);
        active = 1'b0;
        run(1, 6'sd0, 8'd128);
        expect_true(!lock && !settling, "lock held while inactive");
        active = 1'b1;
        run(127, 6'sd0, 8'd128);
        expect_true(!lock, "count kept through inactive");
        end_case();

        $display("lock_detect_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
