// Testbench for stop_counter
`timescale 1ps/1fs

module stop_counter_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       stop = 1'b0;
    logic [3:0] count;

    stop_counter dut (
        .stop(stop),
        .clk(clk),
        .rst_n(rst_n),
        .count(count)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    task automatic pulse_stop(input int offset);
        #(offset) stop = 1'b1;
        #300 stop = 1'b0;
    endtask

    // Gray property, checked on every STOP edge
    function automatic int changed_bits(input logic [3:0] old_value, input logic [3:0] new_value);
        int changed = 0;
        for (int i = 0; i < 4; i++)
            changed += int'(old_value[i] != new_value[i]);
        return changed;
    endfunction

    int         stop_edges = 0;
    int         gray_errors = 0;
    logic [3:0] gray_before;

    always @(posedge stop) begin
        gray_before = dut.gray;
        #1;
        stop_edges++;
        if (changed_bits(gray_before, dut.gray) != 1)
            gray_errors++;
    end

    logic [3:0] last_count;
    int         total;

    initial begin
        #100;
        rst_n = 1'b0;
        #100;

        // The samples have no reset and fill from the cleared counter on two CKL edges.
        start_case("stop_counter reset clears the count");
        expect_true(dut.gray == 4'd0, $sformatf("gray %0d before a clock edge", dut.gray));
        repeat (2) @(negedge clk);
        expect_true(count == 4'd0 && dut.gray == 4'd0, $sformatf("count %0d", count));
        end_case();

        rst_n = 1'b1;

        // One STOP 0.3 ns after each REF edge, as in lock
        start_case("stop_counter counts one STOP a cycle two CKL edges late, wrapping at 16");
        total = 0;
        for (int k = 0; k < 40; k++) begin
            @(negedge clk);
            pulse_stop(300);
            total++;
            @(posedge clk);
            #1;
            @(posedge clk);
            #1;
            expect_true(count == 4'(total), $sformatf("after %0d STOPs count %0d", total, count));
        end
        end_case();

        // STOP swept over the whole cycle, close to the CKL edge too
        start_case("stop_counter advances by 0 or 1 a cycle when STOP lands anywhere");
        @(posedge clk);
        #1;
        last_count = count;
        for (int k = 0; k < 200; k++) begin
            fork
                pulse_stop((k * 397) % 3700);
            join_none
            @(posedge clk);
            #1;
            expect_true(count - last_count <= 4'd1,
                        $sformatf("cycle %0d count %0d after %0d", k, count, last_count));
            last_count = count;
        end
        repeat (4) @(posedge clk);
        #1;
        expect_true(count == 4'(total + 200), $sformatf("count %0d after %0d STOPs", count, total + 200));
        end_case();

        start_case("stop_counter Gray register changes one bit per STOP");
        expect_true(stop_edges == total + 200 && gray_errors == 0,
                    $sformatf("%0d edges, %0d with other than one bit changed", stop_edges, gray_errors));
        end_case();

        $display("stop_counter_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
