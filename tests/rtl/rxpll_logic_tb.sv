// Testbench for rxpll_logic around a behavioural DCO, MMD, DTC and TDC
`timescale 1ps/1fs

module rxpll_logic_tb;

    localparam logic [20:0] FCW_PRESET      = 21'h124000;
    localparam logic [4:0]  BAND_PRESET     = 5'd21;
    localparam logic [7:0]  FINE_PRESET     = 8'd128;
    localparam logic [18:0] DTC_GAIN_PRESET = 19'd179200;
    localparam logic [15:0] ALPHA_PRESET    = 16'd819;
    localparam logic [15:0] BETA_PRESET     = 16'd197;

    localparam logic [3:0] ADDR_FCW         = 4'd0;
    localparam logic [3:0] ADDR_BAND        = 4'd1;
    localparam logic [3:0] ADDR_FINE_PRESET = 4'd2;
    localparam logic [3:0] ADDR_DTC_GAIN    = 4'd3;
    localparam logic [3:0] ADDR_ALPHA       = 4'd4;
    localparam logic [3:0] ADDR_BETA        = 4'd5;
    localparam logic [3:0] ADDR_LOOP_ENABLE = 4'd6;

    // Reference and model constants, in ps
    localparam real REF_PERIOD   = 4000.0;
    localparam real TDC_STEP     = 3.0;
    localparam real START_OFFSET = 100.0;
    localparam real DCO_GAIN     = 1.0e-6;

    logic              ckl = 1'b0;
    logic              rst_n = 1'b1;
    logic              stop = 1'b0;
    logic [31:0]       q;
    logic              we = 1'b0;
    logic [3:0]        addr = '0;
    logic [31:0]       wdata = '0;
    logic [4:0]        band;
    logic [7:0]        fine;
    logic [9:0]        dtc_code;
    logic [2:0]        p;
    logic signed [5:0] error;
    logic              stop_missing;

    rxpll_logic #(
        .FCW_PRESET(FCW_PRESET),
        .BAND_PRESET(BAND_PRESET),
        .FINE_PRESET(FINE_PRESET),
        .DTC_GAIN_PRESET(DTC_GAIN_PRESET),
        .ALPHA_PRESET(ALPHA_PRESET),
        .BETA_PRESET(BETA_PRESET),
        .LOOP_ENABLE_PRESET(1'b1)
    ) dut (
        .ckl(ckl),
        .rst_n(rst_n),
        .stop(stop),
        .q(q),
        .we(we),
        .addr(addr),
        .wdata(wdata),
        .band(band),
        .fine(fine),
        .dtc_code(dtc_code),
        .p(p),
        .error(error),
        .stop_missing(stop_missing)
    );

    // CKL is the inverted REF, so REF edge k falls at 4 ns * k and CKL rises 2 ns later.
    always #2000 ckl = ~ckl;

    string case_name;
    int    case_errors;
    int    passed = 0;
    int    failed = 0;

    task automatic start_case(input string name);
        case_name   = name;
        case_errors = 0;
    endtask

    task automatic expect_true(input bit ok, input string detail);
        if (!ok) begin
            case_errors++;
            if (case_errors <= 5)
                $display("  %s: %s", case_name, detail);
        end
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
            $display("FAIL %s (%0d mismatches)", case_name, case_errors);
        end
    endtask

    // Unknown outputs, watched every nanosecond once reset has been asserted
    // The check uses an XOR reduction, because Icarus 12 and 13 return 1 from $isunknown on a
    // concatenation wider than 32 bits even when every bit is known.
    bit          watching = 1'b0;
    int          unknown_samples = 0;
    logic [32:0] outputs;

    assign outputs = {band, fine, dtc_code, p, error, stop_missing};

    always #1000 begin
        if (watching && ((^outputs) === 1'bx))
            unknown_samples++;
    end

    // TDC latch i = 8c + k decides high when STOP - START exceeds (4k + c) steps.
    function automatic logic [31:0] latch_word(input real difference);
        logic [31:0] word;
        for (int i = 0; i < 32; i++)
            word[i] = difference > TDC_STEP * real'(4 * (i % 8) + i / 8);
        return word;
    endfunction

    task automatic write_register(input logic [3:0] where, input logic [31:0] value);
        @(negedge ckl);
        we    = 1'b1;
        addr  = where;
        wdata = value;
        @(negedge ckl);
        we    = 1'b0;
    endtask

    task automatic restart();
        @(negedge ckl);
        rst_n = 1'b0;
        q     = latch_word(15.5 * TDC_STEP);
        #100;
        rst_n = 1'b1;
        repeat (3) @(negedge ckl);
    endtask

    // Behavioural loop
    // The DCO runs at FCW * f_ref plus DCO_GAIN per FINE code away from fine_target. The MMD
    // loads p at its output edge and divides by 16 + p, START leaves the DTC at START_OFFSET
    // plus code * T / gain, and STOP is the MMD output edge. FINE changes at the CKL edge, in
    // the middle of a division, so the DCO phase is carried across that edge.
    localparam int MAX_CYCLES = 4000;

    real    difference [MAX_CYCLES];
    real    late_pairing [MAX_CYCLES];
    int     errors [MAX_CYCLES];
    int     fines [MAX_CYCLES];
    int     stops_missing [MAX_CYCLES];
    bit     model_ok;

    task automatic run_model(input logic [20:0] word, input real gain_codes, input int cycles,
                             input real fine_target, input real dco_gain,
                             input real phase_error);
        real frequency_base;
        real period;
        real dtc_step;
        real reference_time;
        real divider_edge;
        real start_time;
        real clock_time;
        real frequency_before;
        real frequency_after;
        real phase_done;
        real code_before;
        int  modulus;

        frequency_base = real'(word) / 65536.0 / REF_PERIOD;
        period         = 1.0 / frequency_base;
        dtc_step       = period / gain_codes;
        model_ok       = 1'b1;
        code_before    = real'(dtc_code);

        // Start in lock, STOP 15.5 steps after START, plus the phase error.
        repeat (4) @(negedge ckl);
        reference_time = $realtime;
        divider_edge   = reference_time + START_OFFSET + real'(dtc_code) * dtc_step
                       + 15.5 * TDC_STEP + phase_error;

        for (int k = 0; k < cycles; k++) begin
            // REF edge k
            start_time = reference_time + START_OFFSET + real'(dtc_code) * dtc_step;
            late_pairing[k] = divider_edge - (reference_time + START_OFFSET + code_before * dtc_step);
            code_before = real'(dtc_code);

            // MMD output edge
            if (divider_edge < reference_time + 50.0 || divider_edge > reference_time + 1400.0) begin
                model_ok = 1'b0;
                $display("  divider edge %.1f ps after REF edge %0d", divider_edge - reference_time, k);
                return;
            end
            #(divider_edge - $realtime);
            modulus = 16 + int'(p);
            stop = 1'b1;
            difference[k] = divider_edge - start_time;
            q = latch_word(difference[k]);
            frequency_before = frequency_base + dco_gain * (real'(fine) - fine_target);
            #500 stop = 1'b0;

            // CKL edge
            @(posedge ckl);
            clock_time = $realtime;
            #1;
            errors[k] = int'(error);
            fines[k]  = int'(fine);
            stops_missing[k] = int'(stop_missing);
            frequency_after = frequency_base + dco_gain * (real'(fine) - fine_target);
            phase_done   = (clock_time - divider_edge) * frequency_before;
            divider_edge = clock_time + (real'(modulus) - phase_done) / frequency_after;

            @(negedge ckl);
            reference_time = $realtime;
        end
    endtask

    // Largest minus smallest of the model's STOP - START record, as paired or one cycle late
    function automatic real spread(input bit late, input int first, input int last);
        real value;
        real low;
        real high;
        for (int k = first; k <= last; k++) begin
            value = late ? late_pairing[k] : difference[k];
            if (k == first || value < low)
                low = value;
            if (k == first || value > high)
                high = value;
        end
        return high - low;
    endfunction

    // Open loop: with the DCO exactly on frequency, STOP - START must stay constant within one
    // DTC step, and pairing each code with the previous division must break it.
    task automatic check_pairing(input logic [20:0] word, input bit fractional);
        real period;
        real paired;
        real unpaired;
        period = 65536.0 * REF_PERIOD / real'(word);
        restart();
        write_register(ADDR_LOOP_ENABLE, 32'd0);
        write_register(ADDR_FCW, {11'd0, word});
        run_model(word, 700.0, 300, 128.0, 0.0, 0.0);
        expect_true(model_ok, $sformatf("FCW %h: divider left the model window", word));
        if (!model_ok)
            return;
        paired   = spread(1'b0, 8, 299);
        unpaired = spread(1'b1, 8, 299);
        $display("  FCW %.5f: STOP - START spread %.3f ps, %.3f ps with the code one cycle late",
                 real'(word) / 65536.0, paired, unpaired);
        expect_true(paired <= period / 700.0 + 0.01,
                    $sformatf("FCW %h spread %.3f ps over one DTC step %.3f ps", word, paired, period / 700.0));
        if (fractional)
            expect_true(unpaired > period / 4.0,
                        $sformatf("FCW %h late pairing spread only %.3f ps", word, unpaired));
    endtask

    // Closed loop from a phase error and a frequency offset
    task automatic check_lock(input logic [20:0] word, input real fine_target, input real phase_error);
        real mean_error;
        real mean_fine;
        int  worst;
        int  missing;
        restart();
        write_register(ADDR_FCW, {11'd0, word});
        run_model(word, 700.0, 3000, fine_target, DCO_GAIN, phase_error);
        expect_true(model_ok, $sformatf("FCW %h: divider left the model window", word));
        if (!model_ok)
            return;
        if (phase_error > 0.0)
            expect_true(errors[0] > 0 && fines[2] > int'(FINE_PRESET),
                        $sformatf("first correction: error %0d, FINE %0d", errors[0], fines[2]));
        else
            expect_true(errors[0] < 0 && fines[2] < int'(FINE_PRESET),
                        $sformatf("first correction: error %0d, FINE %0d", errors[0], fines[2]));
        mean_error = 0.0;
        mean_fine  = 0.0;
        worst      = 0;
        missing    = 0;
        for (int k = 2000; k < 3000; k++) begin
            mean_error += real'(errors[k]) / 1000.0;
            mean_fine  += real'(fines[k]) / 1000.0;
            if (errors[k] > worst)
                worst = errors[k];
            if (-errors[k] > worst)
                worst = -errors[k];
        end
        for (int k = 2; k < 3000; k++)
            missing += stops_missing[k];
        $display("  FCW %.5f: mean error %.3f steps, worst %0d, mean FINE %.4f for %.4f",
                 real'(word) / 65536.0, mean_error, worst, mean_fine, fine_target);
        expect_true(mean_error < 0.5 && mean_error > -0.5, $sformatf("mean error %.3f", mean_error));
        expect_true(worst <= 2, $sformatf("worst error %0d", worst));
        expect_true(mean_fine - fine_target < 0.05 && fine_target - mean_fine < 0.05,
                    $sformatf("mean FINE %.4f", mean_fine));
        expect_true(missing == 0, $sformatf("%0d cycles flagged STOP missing", missing));
    endtask

    logic [23:0] integral_before;

    initial begin
        // The check waits for one CKL edge in reset, since Verilator starts every flop at zero
        // and so sees no falling edge on the synchronised reset.
        q = latch_word(15.5 * TDC_STEP);
        #100;
        rst_n = 1'b0;
        watching = 1'b1;
        #3000;

        start_case("rxpll_logic reset drives every output to its preset");
        expect_true(band == BAND_PRESET && fine == FINE_PRESET && dtc_code == 10'd700 &&
                    p == 3'd2 && error == 6'sd0 && stop_missing == 1'b1,
                    $sformatf("band %0d fine %0d dtc_code %0d p %0d error %0d stop_missing %0d",
                              band, fine, dtc_code, p, error, stop_missing));
        end_case();

        #20000;
        rst_n = 1'b1;
        repeat (3) @(negedge ckl);

        start_case("rxpll_logic register writes reach band, FINE preset, DTC gain and FCW");
        write_register(ADDR_BAND, 32'd9);
        expect_true(band == 5'd9, $sformatf("band %0d", band));
        write_register(ADDR_LOOP_ENABLE, 32'd0);
        write_register(ADDR_FINE_PRESET, 32'd33);
        @(posedge ckl);
        #1;
        expect_true(fine == 8'd33, $sformatf("fine %0d with the loop disabled", fine));
        write_register(ADDR_FCW, 32'h0011_0000);
        write_register(ADDR_DTC_GAIN, 32'd128000);
        repeat (2) @(posedge ckl);
        #1;
        for (int k = 0; k < 4; k++) begin
            @(posedge ckl);
            #1;
            expect_true(p == 3'd1, $sformatf("FCW 17 p %0d", p));
            expect_true(dtc_code == dut.dtc.scaled_code(19'd128000, dut.residue),
                        $sformatf("dtc_code %0d for residue %h", dtc_code, dut.residue));
        end
        end_case();

        start_case("rxpll_logic alpha and beta writes set the filter's step and slope");
        write_register(ADDR_ALPHA, 32'd2048);
        write_register(ADDR_BETA, 32'd1000);
        write_register(ADDR_LOOP_ENABLE, 32'd1);
        @(negedge ckl);
        q = latch_word(17.5 * TDC_STEP);
        @(posedge ckl);
        @(posedge ckl);
        #1;
        integral_before = dut.filter.integral;
        for (int k = 0; k < 5; k++) begin
            @(posedge ckl);
            #1;
            expect_true(dut.filter.integral == integral_before + 24'(2 * 1000 * (k + 1)),
                        $sformatf("integral %h", dut.filter.integral));
            expect_true(dut.filter.control == dut.filter.integral + 24'(2 * 2048 * 16),
                        $sformatf("control %h integral %h", dut.filter.control, dut.filter.integral));
        end
        end_case();

        start_case("rxpll_logic DTC code cancels the divider's fractional phase (open loop)");
        check_pairing(21'h124000, 1'b1);
        check_pairing(21'h133333, 1'b1);
        check_pairing(21'h120800, 1'b1);
        check_pairing(21'h108000, 1'b1);
        check_pairing(21'h13f800, 1'b1);
        check_pairing(21'h110000, 1'b0);
        end_case();

        start_case("rxpll_logic closes the loop from a 20 ps phase error and a frequency offset");
        check_lock(21'h124000, 129.4, 20.0);
        check_lock(21'h120800, 127.3, -20.0);
        end_case();

        start_case("rxpll_logic no output unknown from reset on");
        expect_true(unknown_samples == 0, $sformatf("%0d samples with an unknown output", unknown_samples));
        end_case();

        $display("rxpll_logic_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
