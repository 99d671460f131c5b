// Testbench for regs
`timescale 1ps/1fs

module regs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        start;
    logic        preset_mode;
    logic        preset_lms;
    logic [20:0] fcw;
    logic        fcw_write;
    logic        fcw_written;
    logic [15:0] alpha;
    logic [15:0] beta;
    logic [2:0]  lms_shift;
    logic [4:0]  band_preset;
    logic [23:0] fine_preset;
    logic [18:0] dtc_gain_preset;
    logic [15:0] loop_gain_nominal;
    logic        lock = 1'b0;
    logic        loss_of_lock = 1'b0;
    logic        cal_fail = 1'b0;
    logic        ready = 1'b0;
    logic [3:0]  state = 4'd9;
    logic [15:0] loop_gain = 16'h0567;
    logic [18:0] dtc_gain = 19'h2_3456;
    logic [4:0]  band = 5'd21;
    logic [7:0]  fine = 8'd200;
    logic        loss_seen;

    regs #(
        .CONTROL_RESET(3'b010),
        .FCW_RESET(21'h12_0800),
        .ALPHA_RESET(16'd700),
        .BETA_RESET(16'd150),
        .LMS_SHIFT_RESET(3'd5),
        .BAND_RESET(5'd7),
        .FINE_RESET(24'h86_4000),
        .DTC_GAIN_RESET(19'd150000),
        .LOOP_GAIN_RESET(16'd1000)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .start(start),
        .preset_mode(preset_mode),
        .preset_lms(preset_lms),
        .fcw(fcw),
        .fcw_write(fcw_write),
        .fcw_written(fcw_written),
        .alpha(alpha),
        .beta(beta),
        .lms_shift(lms_shift),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .dtc_gain_preset(dtc_gain_preset),
        .loop_gain_nominal(loop_gain_nominal),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail),
        .ready(ready),
        .state(state),
        .loop_gain(loop_gain),
        .dtc_gain(dtc_gain),
        .band(band),
        .fine(fine),
        .loss_seen(loss_seen)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    logic        error_seen;
    logic [31:0] read_value;
    int          written_pulses;
    int          write_strobes;

    // The strobe is sampled just ahead of the edge that takes the write.
    always @(negedge clk)
        if (fcw_written)
            written_pulses++;

    always @(posedge clk)
        if (fcw_write)
            write_strobes++;

    // One APB transfer, setup then access, with pslverr and prdata taken in the access phase
    task automatic transfer(input logic write, input logic [7:0] where, input logic [31:0] value);
        @(negedge clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = where;
        pwdata  = value;
        @(negedge clk);
        penable = 1'b1;
        #1;
        error_seen = pslverr;
        read_value = prdata;
        expect_true(pready, "pready low");
        @(negedge clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        #10;
    endtask

    logic [7:0]  addresses [9];
    logic [31:0] values [9];
    logic [31:0] resets [9];

    initial begin
        // The registers reset on a clock edge.
        written_pulses = 0;
        #100;
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;

        start_case("regs reset values come from the parameters");
        addresses = '{8'h00, 8'h04, 8'h08, 8'h0c, 8'h10, 8'h14, 8'h18, 8'h1c, 8'h20};
        resets    = '{32'h2, 32'h12_0800, 32'd700, 32'd150, 32'd5, 32'd7, 32'h86_4000, 32'd150000, 32'd1000};
        for (int i = 0; i < 9; i++) begin
            transfer(1'b0, addresses[i], 32'd0);
            expect_true(read_value == resets[i] && !error_seen,
                        $sformatf("address %h reads %h, expected %h", addresses[i], read_value, resets[i]));
        end
        expect_true(preset_mode && !start && fcw == 21'h12_0800 && fine_preset == 24'h86_4000,
                    "outputs differ from the reset values");
        end_case();

        start_case("regs writes reach every read-write register and read back");
        values = '{32'h5, 32'h11_4000, 32'd1234, 32'd321, 32'd6, 32'd30, 32'hfe_ffff, 32'h7_ffff, 32'd2000};
        for (int i = 0; i < 9; i++) begin
            transfer(1'b1, addresses[i], (i == 1) ? values[i] : values[i] | 32'hff00_0000);
            expect_true(!error_seen, $sformatf("pslverr writing %h", addresses[i]));
            transfer(1'b0, addresses[i], 32'd0);
            expect_true(read_value == values[i], $sformatf("address %h reads %h after writing %h",
                                                             addresses[i], read_value, values[i]));
        end
        expect_true(start && !preset_mode && preset_lms && alpha == 16'd1234 && beta == 16'd321
                    && lms_shift == 3'd6 && band_preset == 5'd30 && fine_preset == 24'hfe_ffff
                    && dtc_gain_preset == 19'h7_ffff && loop_gain_nominal == 16'd2000,
                    "outputs differ from the written values");
        end_case();

        start_case("regs FCW 16.0 and 19.2 are taken, each with one write strobe and one fcw_written pulse");
        written_pulses = 0;
        write_strobes = 0;
        transfer(1'b1, 8'h04, 32'h10_0000);
        expect_true(!error_seen && fcw == 21'h10_0000, $sformatf("16.0: pslverr %0d fcw %h", error_seen, fcw));
        transfer(1'b1, 8'h04, 32'h13_3333);
        expect_true(!error_seen && fcw == 21'h13_3333, $sformatf("19.2: pslverr %0d fcw %h", error_seen, fcw));
        expect_true(written_pulses == 2 && write_strobes == 2,
                    $sformatf("%0d fcw_written pulses, %0d strobes", written_pulses, write_strobes));
        end_case();

        start_case("regs FCW outside 16.0 to 19.2 is refused with pslverr, flagged, and the channel kept");
        written_pulses = 0;
        write_strobes = 0;
        transfer(1'b1, 8'h04, 32'h0f_ffff);
        expect_true(error_seen && fcw == 21'h13_3333, $sformatf("below: pslverr %0d fcw %h", error_seen, fcw));
        transfer(1'b1, 8'h04, 32'h13_3334);
        expect_true(error_seen && fcw == 21'h13_3333, $sformatf("above: pslverr %0d fcw %h", error_seen, fcw));
        transfer(1'b1, 8'h04, 32'h0112_0000);
        expect_true(error_seen && fcw == 21'h13_3333, $sformatf("high bits: pslverr %0d fcw %h", error_seen, fcw));
        expect_true(written_pulses == 0 && write_strobes == 0,
                    $sformatf("%0d fcw_written pulses, %0d strobes", written_pulses, write_strobes));
        transfer(1'b0, 8'h24, 32'd0);
        expect_true(read_value[9], $sformatf("status %h without the refused flag", read_value));
        transfer(1'b1, 8'h24, 32'h0000_0200);
        transfer(1'b0, 8'h24, 32'd0);
        expect_true(!read_value[9], $sformatf("status %h after clearing", read_value));
        end_case();

        start_case("regs read-only and unmapped addresses answer pslverr on write, unmapped on read too");
        transfer(1'b1, 8'h28, 32'd5);
        expect_true(error_seen, "write to LOOP_GAIN accepted");
        transfer(1'b1, 8'h30, 32'd5);
        expect_true(error_seen, "write to TUNING accepted");
        transfer(1'b0, 8'h34, 32'd0);
        expect_true(error_seen && read_value == 32'd0, "read of 0x34 accepted");
        transfer(1'b1, 8'h02, 32'd0);
        expect_true(error_seen, "write to 0x02 accepted");
        transfer(1'b0, 8'h28, 32'd0);
        expect_true(!error_seen && read_value == 32'h567, $sformatf("LOOP_GAIN %h", read_value));
        transfer(1'b0, 8'h2c, 32'd0);
        expect_true(!error_seen && read_value == 32'h2_3456, $sformatf("DTC gain %h", read_value));
        transfer(1'b0, 8'h30, 32'd0);
        expect_true(!error_seen && read_value == {16'd0, 8'd200, 3'd0, 5'd21}, $sformatf("TUNING %h", read_value));
        end_case();

        start_case("regs status shows live bits and the sequencer state, sticky bits clear on writing one");
        lock     = 1'b1;
        cal_fail = 1'b1;
        ready    = 1'b1;
        @(negedge clk);
        loss_of_lock = 1'b1;
        @(negedge clk);
        loss_of_lock = 1'b0;
        transfer(1'b0, 8'h24, 32'd0);
        expect_true(read_value == 32'h9_0507, $sformatf("status %h", read_value));
        expect_true(loss_seen, "loss_seen low after a loss pulse");
        cal_fail = 1'b0;
        lock     = 1'b0;
        transfer(1'b1, 8'h24, 32'h0000_0100);
        transfer(1'b0, 8'h24, 32'd0);
        expect_true(read_value == 32'h9_0404, $sformatf("status %h after clearing loss", read_value));
        transfer(1'b1, 8'h24, 32'h0000_0400);
        transfer(1'b0, 8'h24, 32'd0);
        expect_true(read_value == 32'h9_0004 && !loss_seen, $sformatf("status %h after clearing cal_fail", read_value));
        end_case();

        start_case("regs a transfer without psel or penable writes nothing");
        @(negedge clk);
        psel   = 1'b0;
        penable = 1'b1;
        pwrite = 1'b1;
        paddr  = 8'h08;
        pwdata = 32'd9;
        @(negedge clk);
        psel    = 1'b1;
        penable = 1'b0;
        @(negedge clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        expect_true(alpha == 16'd1234, $sformatf("alpha %0d", alpha));
        end_case();

        $display("regs_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
