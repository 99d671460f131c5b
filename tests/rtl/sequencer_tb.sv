// Testbench for sequencer, with the loop replaced by a divider-rate model and a phase integrator
`timescale 1ps/1fs

module sequencer_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              start = 1'b0;
    logic              preset_mode = 1'b0;
    logic              preset_lms = 1'b0;
    logic [20:0]       fcw_channel = 21'h12_0800;
    logic              fcw_written = 1'b0;
    logic [4:0]        band_preset = 5'd7;
    logic [23:0]       fine_preset = 24'h64_8000;
    logic [18:0]       dtc_gain_preset = 19'd179200;
    logic [15:0]       alpha_preset = 16'd819;
    logic [15:0]       beta_preset = 16'd197;
    logic [15:0]       loop_gain_nominal = 16'd1180;
    logic [3:0]        stops = 4'd1;
    logic signed [5:0] error = '0;
    logic              forced = 1'b0;
    logic [23:0]       integral = 24'h80_0000;
    logic [9:0]        code = 10'd700;
    logic [18:0]       gain = 19'd179200;
    logic              lock = 1'b0;
    logic              loss_of_lock = 1'b0;
    logic              settling = 1'b0;

    logic              enb;
    logic              bypass;
    logic [4:0]        band;
    logic [20:0]       fcw;
    logic              preload;
    logic [15:0]       preload_residue;
    logic              code_hold;
    logic              filter_run;
    logic              filter_load;
    logic [23:0]       filter_value;
    logic signed [7:0] filter_offset;
    logic              detect_active;
    logic              settle;
    logic              tracking;
    logic              lms_enable;
    logic              training;
    logic              gain_load;
    logic [19:0]       gain_value;
    logic              cal_clear;
    logic [15:0]       alpha;
    logic [15:0]       beta;
    logic [15:0]       loop_gain;
    logic              downshift;
    logic [3:0]        state_code;
    logic              loss_expected;
    logic              ready;

    sequencer #(.FCW_RESET(21'h12_0800), .BAND_RESET(5'd7)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .preset_mode(preset_mode),
        .preset_lms(preset_lms),
        .fcw_channel(fcw_channel),
        .fcw_written(fcw_written),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .dtc_gain_preset(dtc_gain_preset),
        .alpha_preset(alpha_preset),
        .beta_preset(beta_preset),
        .loop_gain_nominal(loop_gain_nominal),
        .stops(stops),
        .error(error),
        .forced(forced),
        .integral(integral),
        .code(code),
        .gain(gain),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .settling(settling),
        .enb(enb),
        .bypass(bypass),
        .band(band),
        .fcw(fcw),
        .preload(preload),
        .preload_residue(preload_residue),
        .code_hold(code_hold),
        .filter_run(filter_run),
        .filter_load(filter_load),
        .filter_value(filter_value),
        .filter_offset(filter_offset),
        .detect_active(detect_active),
        .settle(settle),
        .tracking(tracking),
        .lms_enable(lms_enable),
        .training(training),
        .gain_load(gain_load),
        .gain_value(gain_value),
        .cal_clear(cal_clear),
        .alpha(alpha),
        .beta(beta),
        .loop_gain(loop_gain),
        .downshift(downshift),
        .state_code(state_code),
        .loss_expected(loss_expected),
        .ready(ready)
    );

    always #2000 clk = ~clk;

    `include "case_report.svh"

    // Divider-rate model for band search: STOPs a reference cycle at the DCO frequency of the
    // present band with FINE at mid-code, over N = 18, moved by search_offset.
    real divider_phase = 0.0;
    real search_offset = 0.0;
    real rate;
    int  whole_before;

    // Phase model for the loop-gain measurement: FINE offsets move the error by -0.385 steps a code
    // a cycle, two edges after the offset is written.
    localparam real LOOP_GAIN = 0.385;
    real         loop_phase = 0.0;
    logic signed [7:0] offset_history [2];
    bit          phase_model = 1'b0;

    always @(negedge clk) begin
        rate = (3.3e9 + real'(band) * 110.0e6 + 128.0 * 1.3e6 + search_offset) / (18.0 * 250.0e6);
        whole_before = $rtoi(divider_phase);
        divider_phase = divider_phase + rate;
        stops = 4'($rtoi(divider_phase) - whole_before);
        if (phase_model) begin
            loop_phase = loop_phase - LOOP_GAIN * real'(offset_history[1]);
            error = 6'($rtoi(loop_phase + ((loop_phase < 0.0) ? -0.5 : 0.5)));
        end
    end

    always @(posedge clk) begin
        offset_history[1] <= offset_history[0];
        offset_history[0] <= filter_offset;
    end

    // Changes of ENB and BYPASS, each with the time of the last clock edge
    time last_edge = 0;
    int  enb_changes = 0;
    int  bypass_changes = 0;
    int  off_edge_changes = 0;

    always @(posedge clk)
        last_edge = $time;

    always @(enb) begin
        enb_changes++;
        if ($time != last_edge)
            off_edge_changes++;
    end

    always @(bypass) begin
        bypass_changes++;
        if ($time != last_edge)
            off_edge_changes++;
    end

    // Cycles spent in each state
    int cycles_in [16];

    always @(posedge clk)
        cycles_in[state_code] = cycles_in[state_code] + 1;

    task automatic wait_state(input logic [3:0] target, input int limit);
        int waited;
        waited = 0;
        while (state_code != target && waited < limit) begin
            @(posedge clk);
            #1;
            waited++;
        end
        expect_true(state_code == target, $sformatf("state %0d, waited for %0d", state_code, target));
    endtask

    bit  bypass_in_bias;
    bit  enb_in_bias;
    bit  settle_seen;
    bit  gain_loaded;
    int  switch_edges;
    int  neighbour_loads;
    int  unexpected_switch;
    int  upper_loads;
    int  search_bands [5];
    // DCO offsets that leave b + 1 or b nearer 256, with b + 1 measured before b (the first two)
    // or last (the other two): counts 251 and 257.5, 251.2 and 257.5, 254.1 and 260.4
    real search_offsets [3] = '{-40.0e6, 70.0e6, 120.0e6};
    int  search_expected [3] = '{10, 9, 8};
    int  search_index;
    logic [4:0] previous_band;

    initial begin
        for (int i = 0; i < 16; i++)
            cycles_in[i] = 0;
        offset_history[0] = '0;
        offset_history[1] = '0;
        #100;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;

        start_case("sequencer idle: bias off, bypass on, FINE and BAND from the presets, FCW at N");
        expect_true(enb && bypass && band == 5'd7 && filter_load && filter_value == 24'h64_8000
                    && fcw == 21'h12_0000 && code_hold && !filter_run && !detect_active,
                    $sformatf("enb %0d bypass %0d band %0d load %0d value %h fcw %h", enb, bypass, band,
                               filter_load, filter_value, fcw));
        end_case();

        start_case("sequencer preset mode holds at the presets with the channel's FCW, then tracks");
        preset_mode = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        expect_true(!enb && !bypass && fcw == 21'h12_0800 && !code_hold && !filter_run,
                    $sformatf("enb %0d bypass %0d fcw %h hold %0d run %0d", enb, bypass, fcw, code_hold, filter_run));
        start = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        expect_true(state_code == 4'd1 && filter_run && !lms_enable && alpha == 16'd819,
                    $sformatf("state %0d run %0d lms %0d", state_code, filter_run, lms_enable));
        preset_lms = 1'b1;
        #1;
        expect_true(lms_enable, "preset_lms left the LMS off");
        start = 1'b0;
        preset_lms = 1'b0;
        preset_mode = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        expect_true(state_code == 4'd0, $sformatf("state %0d after start fell", state_code));
        end_case();

        start_case("sequencer bias wait: exactly 256 cycles, ENB low from the second and BYPASS high, FINE at mid-code");
        for (int i = 0; i < 16; i++)
            cycles_in[i] = 0;
        start = 1'b1;
        bypass_in_bias = 1'b1;
        enb_in_bias = 1'b0;
        @(posedge clk);
        #1;
        expect_true(state_code == 4'd2 && enb && bypass, $sformatf("first bias cycle: enb %0d bypass %0d", enb, bypass));
        @(posedge clk);
        #1;
        while (state_code == 4'd2) begin
            bypass_in_bias &= bypass;
            enb_in_bias |= enb;
            expect_true(filter_load && filter_value == 24'h80_0000 && fcw == 21'h12_0000,
                        $sformatf("load %0d value %h fcw %h", filter_load, filter_value, fcw));
            @(posedge clk);
            #1;
        end
        expect_true(cycles_in[2] == 256 && bypass_in_bias && !enb_in_bias,
                    $sformatf("%0d cycles, bypass %0d, enb %0d", cycles_in[2], bypass_in_bias, enb_in_bias));
        end_case();

        start_case("sequencer band search: five binary steps of 273 cycles, ending in the last band not too fast");
        enb_changes = 0;
        bypass_changes = 0;
        off_edge_changes = 0;
        search_index = 0;
        previous_band = band;
        search_bands[0] = int'(band);
        while (state_code == 4'd3) begin
            expect_true(bypass && !enb, "bypass low or bias off in band search");
            @(posedge clk);
            #1;
            if (band != previous_band && search_index < 4 && state_code == 4'd3) begin
                search_index++;
                search_bands[search_index] = int'(band);
            end
            previous_band = band;
        end
        $display("  bands tried %0d %0d %0d %0d %0d, chosen %0d after %0d cycles", search_bands[0], search_bands[1],
                 search_bands[2], search_bands[3], search_bands[4], band, cycles_in[3]);
        expect_true(band == 5'd9 && cycles_in[3] == 5 * 273, $sformatf("band %0d, %0d cycles", band, cycles_in[3]));
        expect_true(state_code == 4'd4 && bypass && !enb && settle, $sformatf("state %0d bypass %0d settle %0d",
                                                                                 state_code, bypass, settle));
        end_case();

        start_case("sequencer search to acquire: BYPASS falls once, on the next clock edge, and ENB never moves");
        repeat (4) @(posedge clk);
        #1;
        expect_true(!bypass && !enb && bypass_changes == 1 && enb_changes == 0 && off_edge_changes == 0,
                    $sformatf("bypass %0d enb %0d, %0d and %0d changes, %0d away from an edge", bypass, enb,
                              bypass_changes, enb_changes, off_edge_changes));
        end_case();

        start_case("sequencer acquisition runs the loop");
        settling = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        expect_true(state_code == 4'd4 && filter_run && detect_active, $sformatf("state %0d", state_code));
        end_case();

        // Swings of +8 and beyond, then -8 and beyond, with smaller errors and repeats between, which never count
        start_case("sequencer acquisition downshifts the gear on the seventh reversal of a swing, and not before");
        for (int flip = 0; flip <= 7; flip++) begin
            @(negedge clk);
            error = (flip % 2 == 0) ? 6'sd8 : -6'sd16;
            @(negedge clk);
            error = (flip % 2 == 0) ? -6'sd7 : 6'sd7;
            @(negedge clk);
            error = (flip % 2 == 0) ? 6'sd16 : -6'sd8;
            @(negedge clk);
            error = '0;
            #1;
            expect_true(downshift == (flip >= 7), $sformatf("downshift %0d after %0d reversals", downshift, flip));
        end
        end_case();

        start_case("sequencer acquisition waits for lock, and the downshift ends with it");
        settling = 1'b0;
        lock = 1'b1;
        @(posedge clk);
        #1;
        expect_true(state_code == 4'd5 && !downshift, $sformatf("state %0d after lock, downshift %0d", state_code, downshift));
        end_case();

        start_case("sequencer loop-gain measurement: +-4 codes with the integrator held, 0.385 steps a code");
        phase_model = 1'b1;
        for (int trial = 0; trial < 2; trial++)
            for (int k = 0; k < 14; k++) begin
                expect_true(!filter_run && filter_offset == ((k < 4) ? 8'sd4 : (k >= 7 && k < 11) ? -8'sd4 : 8'sd0),
                            $sformatf("trial %0d step %0d run %0d offset %0d", trial, k, filter_run, filter_offset));
                @(posedge clk);
                #1;
            end
        wait_state(4'd6, 2000);
        phase_model = 1'b0;
        $display("  loop gain %.4f for %.4f", real'(loop_gain) / 4096.0, LOOP_GAIN);
        expect_true(real'(loop_gain) / 4096.0 > 0.97 * LOOP_GAIN && real'(loop_gain) / 4096.0 < 1.03 * LOOP_GAIN,
                    $sformatf("loop gain %0d", loop_gain));
        end_case();

        start_case("sequencer scales alpha and beta by the nominal over the measured loop gain");
        wait_state(4'd7, 200);
        expect_true(alpha == 16'(32'd819 * 32'd1180 / 32'(loop_gain)) && beta == 16'(32'd197 * 32'd1180 / 32'(loop_gain)),
                    $sformatf("alpha %0d beta %0d for loop gain %0d", alpha, beta, loop_gain));
        end_case();

        // Both neighbours are tried from a default band step (100 codes) away, pulled inside the
        // margins to 224 and 32. The stand-in integrator sits at 128.0 in every band, so all three
        // learned values tie and training goes to 18.5 in band 8 without a walk.
        start_case("sequencer tries both neighbours from guesses inside the margins and switches to N + 33/64 for training");
        switch_edges = 0;
        gain_loaded = 1'b0;
        neighbour_loads = 0;
        unexpected_switch = 0;
        while (!(state_code == 4'd10 && dut.step == 3'd4) && switch_edges < 200) begin
            @(posedge clk);
            #1;
            switch_edges++;
            if (gain_load)
                gain_loaded = 1'b1;
            if (state_code == 4'd10 && !loss_expected)
                unexpected_switch++;
            if (state_code == 4'd7 && filter_load) begin
                if ((band == 5'd8 && filter_value == 24'he0_0000) || (band == 5'd10 && filter_value == 24'h20_0000))
                    neighbour_loads++;
                else
                    $display("  unexpected neighbour load: band %0d fine %h", band, filter_value);
            end
        end
        expect_true(neighbour_loads == 2 && dut.tuned_valid == 3'b111, $sformatf("%0d neighbour loads, learned %b",
                                                                              neighbour_loads, dut.tuned_valid));
        expect_true(unexpected_switch == 0, $sformatf("loss of lock reported in %0d cycles of the training switch",
                                                      unexpected_switch));
        expect_true(dut.band_target == 5'd8 && dut.fine_target == 22'sh00_f380 && fcw == 21'h12_8400
                    && preload && preload_residue == 16'd0 && !code_hold && gain_loaded && gain_value == 20'd174209,
                    $sformatf("band %0d fine %h fcw %h preload %0d residue %0d hold %0d gain %0d", dut.band_target,
                               dut.fine_target, fcw, preload, preload_residue, code_hold, gain_value));
        @(posedge clk);
        #1;
        expect_true(state_code == 4'd8 && training && lms_enable && loss_expected,
                    $sformatf("state %0d training %0d lms %0d", state_code, training, lms_enable));
        forced = 1'b1;
        #1;
        expect_true(training && !lms_enable, "LMS left on with the error forced");
        forced = 1'b0;
        settling = 1'b1;
        #1;
        expect_true(training && !lms_enable, "LMS left on with the gear on");
        settling = 1'b0;
        end_case();

        start_case("sequencer trains for 2048 cycles whatever the detector says, learns two bands above, then switches to the channel");
        loss_of_lock = 1'b1;
        @(posedge clk);
        #1;
        loss_of_lock = 1'b0;
        for (int i = 0; i < 16; i++)
            cycles_in[i] = 0;
        wait_state(4'd11, 2200);
        // The slope's product takes 24 more edges.
        expect_true(cycles_in[8] == 2048 + 24, $sformatf("%0d cycles of training", cycles_in[8]));

        // The stand-in integrator stays at 128.0, so each upper guess is a default band step
        // below it (28) and is pulled up to 32.
        upper_loads = 0;
        unexpected_switch = 0;
        while (!(state_code == 4'd10 && dut.step == 3'd4)) begin
            @(posedge clk);
            #1;
            if (state_code == 4'd10 && !loss_expected)
                unexpected_switch++;
            if (state_code == 4'd11 && filter_load) begin
                if ((band == 5'd9 || band == 5'd10) && filter_value == 24'h20_0000 && settle)
                    upper_loads++;
                else
                    $display("  unexpected upper load: band %0d fine %h", band, filter_value);
            end
        end
        expect_true(upper_loads == 2 && dut.upper_valid == 2'b11 && dut.upper_band == 5'd8,
                    $sformatf("%0d upper loads, learned %b above band %0d", upper_loads, dut.upper_valid,
                              dut.upper_band));
        expect_true(fcw == 21'h12_0800 && !preload, $sformatf("fcw %h preload %0d", fcw, preload));
        expect_true(unexpected_switch == 0, $sformatf("loss of lock reported in %0d cycles of the switch to the channel",
                                                      unexpected_switch));
        wait_state(4'd9, 10);
        expect_true(ready && lms_enable && !loss_expected && tracking,
                    $sformatf("ready %0d lms %0d tracking %0d", ready, lms_enable, tracking));
        end_case();

        start_case("sequencer tracking: the references follow every locked cycle and BAND stays");
        previous_band = band;
        lock = 1'b1;
        for (int k = 0; k < 8; k++) begin
            integral = 24'h7a_0000 + 24'(k) * 24'h1000;
            @(posedge clk);
            #1;
            expect_true(dut.reference_integral == integral[23:12] && dut.reference_band == band
                        && dut.reference_fcw == 21'h12_0800 && band == previous_band,
                        $sformatf("reference %h for %h, band %0d", dut.reference_integral, integral, band));
        end
        lock = 1'b0;
        integral = 24'h60_0000;
        repeat (2) @(posedge clk);
        #1;
        expect_true(dut.reference_integral == 12'h7a7, $sformatf("reference %h taken without lock", dut.reference_integral));
        end_case();

        start_case("sequencer tracking: an integer channel holds the code and stops the LMS");
        fcw_channel = 21'h12_0000;
        while (!(state_code == 4'd10 && dut.step == 3'd4))
            @(posedge clk);
        #1;
        expect_true(fcw == 21'h12_0000 && code_hold && !preload, $sformatf("fcw %h hold %0d", fcw, code_hold));
        wait_state(4'd9, 10);
        expect_true(!lms_enable && code_hold, $sformatf("lms %0d hold %0d", lms_enable, code_hold));
        end_case();

        start_case("sequencer a channel switch that loses lock before it lands goes to band search at once");
        fcw_written = 1'b1;
        fcw_channel = 21'h12_4000;
        @(posedge clk);
        #1;
        fcw_written = 1'b0;
        @(posedge clk);
        #1;
        expect_true(state_code == 4'd10 && tracking && !loss_expected,
                    $sformatf("state %0d tracking %0d loss_expected %0d", state_code, tracking, loss_expected));
        repeat (10) @(posedge clk);
        #1;
        loss_of_lock = 1'b1;
        @(posedge clk);
        #1;
        loss_of_lock = 1'b0;
        expect_true(state_code == 4'd3 && !tracking && bypass && band == 5'b10000,
                    $sformatf("state %0d tracking %0d bypass %0d band %0d", state_code, tracking, bypass, band));
        end_case();

        // The search above ended in b = 9 with its count 2.5 under 256 and b + 1 3.8 over.
        start_case("sequencer band search keeps the nearer of b and b + 1, whichever was measured last");
        for (int k = 0; k < 3; k++) begin
            search_offset = search_offsets[k];
            while (state_code == 4'd3)
                @(posedge clk);
            #1;
            expect_true(state_code == 4'd4 && band == 5'(search_expected[k]),
                        $sformatf("offset %0.0f MHz: state %0d band %0d, not %0d", search_offsets[k] / 1.0e6,
                                  state_code, band, search_expected[k]));
            loss_of_lock = 1'b1;
            @(posedge clk);
            #1;
            loss_of_lock = 1'b0;
        end
        search_offset = 0.0;
        end_case();


        $display("sequencer_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
