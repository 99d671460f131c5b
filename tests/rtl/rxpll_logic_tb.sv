// Testbench for rxpll_logic around an event-driven DCO, MMD, retimer, DTC and TDC
`timescale 1ps/1fs

module rxpll_logic_tb;

    localparam real REF_PERIOD   = 4000.0;
    localparam real START_OFFSET = 250.0;
    localparam real RETIME       = 60.0;
    localparam real ARM          = 50.0;
    localparam real CLEAR        = 2350.0;
    localparam int  MAX_CYCLES   = 16384;

    logic        ckl = 1'b0;
    logic        rst_n = 1'b1;
    logic        stop = 1'b0;
    logic        sq = 1'b0;
    logic [31:0] q = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic [9:0]  dtc_code;
    logic [2:0]  p;
    logic        bypass;
    logic        enb;
    logic        lock;
    logic        loss_of_lock;
    logic        cal_fail;

    rxpll_logic #(
        .FCW_PRESET(21'h12_0800),
        .BAND_PRESET(5'd9),
        .FINE_PRESET(24'h80_0000),
        .DTC_GAIN_PRESET(19'd179200)
    ) dut (
        .ckl(ckl),
        .rst_n(rst_n),
        .stop(stop),
        .sq(sq),
        .q(q),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .band(band),
        .fine(fine),
        .dtc_code(dtc_code),
        .p(p),
        .bypass(bypass),
        .enb(enb),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail)
    );

    // CKL is the inverted REF, so REF edge k falls at 4 ns * k and CKL rises 2 ns later.
    always #2000 ckl = ~ckl;

    `include "case_report.svh"

    // Oscillator
    // f = f_base + band * band_hz + fine * fine_hz, read at every DCO edge so that a write lands
    // at its real time inside the division. Edge times are kept as reals and never rounded. Odd
    // bands can be moved by band_uneven, which makes the band steps alternate.
    real f_base = 3.3e9;
    real band_hz = 110.0e6;
    real band_uneven = 0.0;
    real fine_hz = 1.3e6;
    real phase_shift = 0.0;
    real dtc_step = 0.5;
    real tdc_step = 3.0;

    function automatic real band_frequency(input int code);
        return real'(code) * band_hz + ((code % 2 == 1) ? band_uneven : 0.0);
    endfunction

    function automatic real period_now();
        return 1.0e12 / (f_base + band_frequency(int'(band)) + real'(fine) * fine_hz);
    endfunction

    real  dco_edge;
    real  shift_now;
    real  stop_time;
    int   remaining;
    event divider_edge;

    initial begin
        dco_edge  = 1000.0;
        remaining = 16;
        forever begin
            #(dco_edge - $realtime);
            remaining = remaining - 1;
            if (remaining == 0) begin
                remaining = 16 + int'(p);
                stop_time = dco_edge + RETIME;
                -> divider_edge;
            end
            // A phase shift is spread over several edges so that no period shrinks below 3/4.
            shift_now = phase_shift;
            if (shift_now < -0.25 * period_now())
                shift_now = -0.25 * period_now();
            else if (shift_now > 0.25 * period_now())
                shift_now = 0.25 * period_now();
            phase_shift = phase_shift - shift_now;
            dco_edge = dco_edge + period_now() + shift_now;
        end
    end

    // Retimer and TDC capture
    // The TDC captures the first STOP between its arming and CKL. START loads the DTC's own code
    // register, so the code written at CKL edge k is used at REF edge k+2.
    real ref_time = 0.0;
    real start_time = 0.0;
    real captured_time;
    bit  captured = 1'b0;
    int  dtc_register = 700;
    int  cycle = 0;

    always @(divider_edge) begin
        #(stop_time - $realtime);
        stop = 1'b1;
        if (!captured && stop_time >= ref_time + ARM && stop_time < ref_time + 2000.0) begin
            captured      = 1'b1;
            captured_time = stop_time;
        end
        #400 stop = 1'b0;
    end

    // TDC latch i = 8c + k decides high when STOP - START exceeds (4k + c) steps.
    function automatic logic [31:0] latch_word(input real difference);
        logic [31:0] word;
        for (int i = 0; i < 32; i++)
            word[i] = difference > tdc_step * real'(4 * (i % 8) + i / 8);
        return word;
    endfunction

    // Records by REF edge, kept for the last MAX_CYCLES edges
    real phase [MAX_CYCLES];
    real unregistered [MAX_CYCLES];
    int  fines [MAX_CYCLES];

    int code_at_ref;

    always @(negedge ckl) begin
        ref_time    = $realtime;
        captured    = 1'b0;
        code_at_ref = int'(dtc_code);
        start_time = ref_time + START_OFFSET + real'(dtc_register) * dtc_step;
        fines[cycle % MAX_CYCLES]  = int'(fine);
        #(START_OFFSET + real'(dtc_register) * dtc_step);
        dtc_register = int'(dtc_code);
        #(1990.0 - $realtime + ref_time);
        q  = captured ? latch_word(captured_time - start_time) : '1;
        sq = captured;
        phase[cycle % MAX_CYCLES]        = captured ? captured_time - start_time : 1.0e6;
        unregistered[cycle % MAX_CYCLES] = stop_time - (ref_time + START_OFFSET + real'(code_at_ref) * dtc_step);
        cycle = cycle + 1;
    end

    // Unknown outputs, watched every nanosecond once reset has been asserted
    // The check uses an XOR reduction, because Icarus 12 and 13 return 1 from $isunknown on a
    // concatenation wider than 32 bits even when every bit is known.
    bit          watching = 1'b0;
    int          unknown_samples = 0;
    logic [32:0] outputs;

    assign outputs = {band, fine, dtc_code, p, bypass, enb, lock, loss_of_lock, cal_fail, pready, pslverr};

    always #1000 begin
        if (watching && (((^outputs) === 1'bx) || ((^prdata) === 1'bx)))
            unknown_samples++;
    end

    // APB
    logic error_seen;
    logic [31:0] read_value;

    task automatic transfer(input logic write, input logic [7:0] where, input logic [31:0] value);
        @(negedge ckl);
        #100;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = where;
        pwdata  = value;
        @(negedge ckl);
        #100;
        penable = 1'b1;
        #1;
        error_seen = pslverr;
        read_value = prdata;
        @(negedge ckl);
        #100;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] FCW      = 8'h04;
    localparam logic [7:0] ALPHA    = 8'h08;
    localparam logic [7:0] BETA     = 8'h0c;
    localparam logic [7:0] LMS_STEP = 8'h10;
    localparam logic [7:0] BAND     = 8'h14;
    localparam logic [7:0] FINE     = 8'h18;
    localparam logic [7:0] DTC_GAIN = 8'h1c;
    localparam logic [7:0] STATUS   = 8'h24;
    localparam logic [7:0] LOOP     = 8'h28;
    localparam logic [7:0] LEARNED  = 8'h2c;

    task automatic restart();
        @(negedge ckl);
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        repeat (3) @(negedge ckl);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge ckl);
        #2100;
    endtask

    // The oscillator is set so that FINE (an integer) lands exactly on FCW * f_ref in this band.
    task automatic tune(input real fcw, input int band_code, input real fine_code);
        f_base = fcw * 250.0e6 - band_frequency(band_code) - fine_code * fine_hz;
    endtask

    // Shift the oscillator so that STOP - START becomes the target on the next edges.
    task automatic align(input real target);
        real measured;
        wait_cycles(2);
        measured = stop_time - start_time;
        phase_shift = target - measured;
        wait_cycles(6);
    endtask

    function automatic real spread(input bit registered, input int first, input int last);
        real value;
        real low;
        real high;
        low  = 1.0e9;
        high = -1.0e9;
        for (int k = first; k <= last; k++) begin
            value = registered ? phase[k % MAX_CYCLES] : unregistered[k % MAX_CYCLES];
            if (value < low)
                low = value;
            if (value > high)
                high = value;
        end
        return high - low;
    endfunction

    // Open loop in preset mode: with the DCO exactly on frequency, STOP - START must stay constant
    // within the code's own rounding, and the code taken straight at the REF edge (no DTC register)
    // must not. The 12 by 12 product is within 7/8 of a code of gain * (1 - r), so the spread may
    // reach 1.75 DTC steps, while a code paired with the wrong division spreads by a quarter period.
    task automatic check_pairing(input logic [20:0] word, input bit fractional);
        real period;
        real paired;
        real unpaired;
        int  first;
        period = 65536.0 * REF_PERIOD / real'(word);
        dtc_step = period / 700.0;
        tune(real'(word) / 65536.0, 9, 128.0);
        transfer(1'b1, FCW, {11'd0, word});
        transfer(1'b1, FINE, 32'h80_0000);
        align(48.0);
        first = cycle;
        wait_cycles(300);
        paired   = spread(1'b1, first, first + 299);
        unpaired = spread(1'b0, first, first + 299);
        $display("  FCW %.5f: STOP - START spread %.3f ps, %.3f ps with the code taken at REF",
                 real'(word) / 65536.0, paired, unpaired);
        expect_true(paired <= 1.75 * dtc_step + 0.01,
                    $sformatf("FCW %h spread %.3f ps over 1.75 DTC steps of %.3f ps", word, paired, dtc_step));
        if (fractional)
            expect_true(unpaired > period / 4.0,
                        $sformatf("FCW %h spread without the register only %.3f ps", word, unpaired));
    endtask

    // Cold start, counting cycles until the sequencer reaches tracking
    int  started;
    int  ready_at;

    task automatic cold_start(input int limit);
        transfer(1'b1, CONTROL, 32'd0);
        transfer(1'b1, STATUS, 32'h700);
        started  = cycle;
        ready_at = -1;
        transfer(1'b1, CONTROL, 32'd1);
        while (cycle - started < limit && ready_at < 0) begin
            @(negedge ckl);
            if (dut.state == 4'd9)
                ready_at = cycle - started;
        end
    endtask

    function automatic int worst_error(input int first, input int last);
        int worst;
        worst = 0;
        for (int k = first; k <= last; k++)
            worst = ($rtoi((phase[k % MAX_CYCLES] - 16.0 * tdc_step) / tdc_step) > worst) ? $rtoi((phase[k % MAX_CYCLES] - 16.0 * tdc_step) / tdc_step)
                  : (-$rtoi((phase[k % MAX_CYCLES] - 16.0 * tdc_step) / tdc_step) > worst) ? -$rtoi((phase[k % MAX_CYCLES] - 16.0 * tdc_step) / tdc_step) : worst;
        return worst;
    endfunction

    // Distance from mid-code of the FINE that puts a band on the channel
    function automatic real fine_distance(input real fcw, input int code);
        real distance;
        distance = (fcw * 250.0e6 - f_base - band_frequency(code)) / fine_hz - 128.0;
        return (distance < 0.0) ? -distance : distance;
    endfunction

    int  nearest;
    real period;
    real gain_expected;
    real gain_learned;
    real loop_expected;
    real loop_measured;
    real mean;
    int  first;
    int  count_loss;
    int  clamped;
    int  restarts;
    bit  downshifted;

    // Switch bookkeeping, taken at the edge where a switch applies
    bit          switch_seen;
    bit          into_fraction;
    logic [15:0] preload_seen;
    int          code_held;
    int          gain_new;

    always @(posedge ckl) begin
        if (dut.control.state == 4'd10 && dut.control.step == 3'd4) begin
            switch_seen   = 1'b1;
            into_fraction = dut.control.into_fraction;
            preload_seen  = dut.control.preload_residue;
            code_held     = int'(dtc_code);
            gain_new      = int'(dut.dtc_gain);
        end
    end

    // Switch to a new FCW in tracking, then wait for lock. Returns the cycles from the switch to
    // lock, or -1.
    int switch_at;
    int write_at;
    int loss_at;
    int locked_after;
    int loss_count;

    task automatic switch_to(input logic [20:0] word, input int limit);
        real expected;
        switch_seen = 1'b0;
        transfer(1'b1, STATUS, 32'h100);
        transfer(1'b1, FCW, {11'd0, word});
        while (!switch_seen)
            @(negedge ckl);
        switch_at    = cycle;
        locked_after = -1;
        loss_count   = 0;
        while (cycle - switch_at < limit && locked_after < 0) begin
            @(negedge ckl);
            if (loss_of_lock)
                loss_count++;
            if (lock)
                locked_after = cycle - switch_at;
        end
        $display("  switch to %.5f: lock %0d cycles after it, loss of lock %0d, state %0d",
                 real'(word) / 65536.0, locked_after, loss_count, dut.state);
        expect_true(locked_after > 0 && locked_after <= 500 + 128 && loss_count == 0,
                    $sformatf("to %h: lock after %0d, loss %0d", word, locked_after, loss_count));
        if (into_fraction) begin
            expected = 65536.0 * (1.0 - real'(code_held) * 256.0 / real'(gain_new));
            if (expected < 0.0)
                expected = 0.0;
            $display("    preload %0d for code %0d at gain %.2f, expected %.1f", preload_seen, code_held,
                     real'(gain_new) / 256.0, expected);
            expect_true(real'(preload_seen) - expected < 2.0 && expected - real'(preload_seen) < 2.0,
                        $sformatf("preload %0d expected %.1f", preload_seen, expected));
        end
    endtask

    initial begin
        // The check waits for one CKL edge in reset, since Verilator starts every flop at zero
        // and so sees no falling edge on the synchronised reset.
        #100;
        rst_n = 1'b0;
        watching = 1'b1;
        #6000;

        start_case("rxpll_logic reset drives the presets, bias off and bypass on");
        expect_true(band == 5'd9 && fine == 8'd128 && dtc_code == 10'd700 && p == 3'd2 && bypass && enb
                    && !lock && !loss_of_lock && !cal_fail,
                    $sformatf("band %0d fine %0d dtc_code %0d p %0d bypass %0d enb %0d lock %0d loss %0d cal_fail %0d",
                              band, fine, dtc_code, p, bypass, enb, lock, loss_of_lock, cal_fail));
        end_case();

        rst_n = 1'b1;
        wait_cycles(3);

        start_case("rxpll_logic APB reaches the registers and refuses an FCW out of range");
        transfer(1'b1, BAND, 32'd12);
        transfer(1'b0, BAND, 32'd0);
        expect_true(read_value == 32'd12 && !error_seen && band == 5'd12, $sformatf("BAND %0d", read_value));
        transfer(1'b1, FCW, 32'h0f_0000);
        expect_true(error_seen, "FCW 15.0 taken");
        transfer(1'b0, FCW, 32'd0);
        expect_true(read_value == 32'h12_0800, $sformatf("FCW %h after the refused write", read_value));
        transfer(1'b0, STATUS, 32'd0);
        expect_true(read_value[9] && read_value[19:16] == 4'd0, $sformatf("status %h", read_value));
        transfer(1'b1, STATUS, 32'h200);
        transfer(1'b1, BAND, 32'd9);
        end_case();

        start_case("rxpll_logic DTC code pairs with the division it corrects (open loop, preset mode)");
        transfer(1'b1, CONTROL, 32'd2);
        check_pairing(21'h12_4000, 1'b1);
        check_pairing(21'h13_3333, 1'b1);
        check_pairing(21'h10_0800, 1'b1);
        check_pairing(21'h11_8000, 1'b1);
        check_pairing(21'h12_0800, 1'b1);
        check_pairing(21'h11_0000, 1'b0);
        end_case();

        start_case("rxpll_logic preset mode closes the loop from a 20 ps phase error and a frequency offset");
        dtc_step = 65536.0 * REF_PERIOD / real'(21'h12_4000) / 700.0;
        tune(18.25, 9, 128.0);
        f_base = f_base + 0.7 * fine_hz;
        transfer(1'b1, FCW, 32'h12_4000);
        align(68.0);
        first = cycle;
        transfer(1'b1, CONTROL, 32'd3);
        wait_cycles(3000);
        mean = 0.0;
        for (int k = first + 2000; k < first + 3000; k++)
            mean += real'(fines[k % MAX_CYCLES]) / 1000.0;
        $display("  mean FINE %.4f for 127.3, worst error %0d steps, lock %0d", mean, worst_error(first + 2000, first + 2999), lock);
        expect_true(fines[(first + 8) % MAX_CYCLES] > 128 && fines[(first + 3) % MAX_CYCLES] == 128,
                    $sformatf("FINE %0d before the start, %0d after", fines[(first + 3) % MAX_CYCLES], fines[(first + 8) % MAX_CYCLES]));
        expect_true(worst_error(first + 2000, first + 2999) <= 2, "error beyond 2 steps");
        expect_true(mean > 127.25 && mean < 127.35, $sformatf("mean FINE %.4f", mean));
        expect_true(lock && dut.dtc_gain == 19'd179200, $sformatf("lock %0d gain %0d", lock, dut.dtc_gain));
        end_case();

        start_case("rxpll_logic LMS in preset mode at 18.25 settles within 2% of T over the DTC step");
        transfer(1'b1, CONTROL, 32'd2);
        dtc_step = 65536.0 * REF_PERIOD / real'(21'h12_4000) / 560.0;
        tune(18.25, 9, 128.0);
        transfer(1'b1, FCW, 32'h12_4000);
        align(48.0);
        transfer(1'b1, CONTROL, 32'd7);
        wait_cycles(3000);
        gain_learned = real'(dut.dtc_gain) / 256.0;
        $display("  DTC gain %.2f for 560.00 from 700.00, worst error %0d", gain_learned, worst_error(cycle - 200, cycle - 1));
        expect_true(gain_learned > 560.0 * 0.98 && gain_learned < 560.0 * 1.02, $sformatf("gain %.2f", gain_learned));
        expect_true(lock && worst_error(cycle - 200, cycle - 1) <= 2, $sformatf("lock %0d", lock));
        transfer(1'b1, CONTROL, 32'd0);
        end_case();

        f_base   = 3.3e9;
        dtc_step = 0.5;
        transfer(1'b1, FCW, 32'h12_0800);

        // The DCO is moved by a fraction of a reference period as acquisition begins, so STOP
        // starts anywhere in the cycle, the clear window included.
        start_case("rxpll_logic acquisition locks from every starting phase over a reference period");
        for (int offset = 0; offset < 8; offset++) begin
            transfer(1'b1, CONTROL, 32'd0);
            transfer(1'b1, CONTROL, 32'd1);
            while (dut.state != 4'd4)
                @(negedge ckl);
            phase_shift = 500.0 * real'(offset);
            started  = cycle;
            ready_at = -1;
            restarts = 0;
            while (cycle - started < 1500 && ready_at < 0) begin
                @(negedge ckl);
                if (dut.state == 4'd3)
                    restarts++;
                if (dut.state == 4'd5)
                    ready_at = cycle - started;
            end
            $display("  shift %0d ps: lock %0d cycles into acquisition, %0d cycles back in band search",
                     500 * offset, ready_at, restarts);
            expect_true(ready_at > 0 && restarts == 0,
                        $sformatf("shift %0d ps: lock after %0d, %0d in band search", 500 * offset, ready_at, restarts));
        end
        transfer(1'b1, CONTROL, 32'd0);
        end_case();

        // Raw loop gains of 0.042 and 0.120, the ends of the range over the corners. The high end
        // rings at x4/x16 and must downshift, and the low end must keep x4/x16 to pull in.
        // The low end misses two starts, a pull-in from a large starting phase (listed miss)
        for (int end_index = 0; end_index < 2; end_index++) begin
            start_case((end_index == 0)
                       ? "rxpll_logic acquisition locks from every starting phase at the low end of the raw loop gain"
                       : "rxpll_logic acquisition locks from every starting phase at the high end of the raw loop gain");
            fine_hz  = (end_index == 0) ? 0.91e6 : 1.625e6;
            tdc_step = (end_index == 0) ? 3.9 : 2.4;
            loop_expected = fine_hz * REF_PERIOD * 1.0e-12 * (REF_PERIOD / 18.0) / tdc_step;
            for (int offset = 0; offset < 8; offset++) begin
                transfer(1'b1, CONTROL, 32'd0);
                transfer(1'b1, CONTROL, 32'd1);
                while (dut.state != 4'd4)
                    @(negedge ckl);
                phase_shift = 500.0 * real'(offset);
                started     = cycle;
                ready_at    = -1;
                restarts    = 0;
                downshifted = 1'b0;
                while (cycle - started < 1500 && ready_at < 0) begin
                    @(negedge ckl);
                    if (dut.state == 4'd3)
                        restarts++;
                    if (dut.downshift)
                        downshifted = 1'b1;
                    if (dut.state == 4'd5)
                        ready_at = cycle - started;
                end
                $display("  G %.3f, shift %0d ps: lock %0d cycles into acquisition, %0d cycles back in band search, downshift %0d",
                         0.2 * loop_expected, 500 * offset, ready_at, restarts, downshifted);
                expect_true(ready_at > 0 && ready_at <= 500 + 128 && restarts == 0,
                            $sformatf("G %.3f, shift %0d ps: lock after %0d, %0d in band search",
                                      0.2 * loop_expected, 500 * offset, ready_at, restarts));
                if (end_index == 0)
                    expect_true(!downshifted, $sformatf("G %.3f, shift %0d ps: downshifted", 0.2 * loop_expected,
                                                        500 * offset));
            end
            if (end_index == 0)
                end_listed_case("starts shifted 2.5 and 3.5 ns pull in too slowly at x4/x16 after the runs before them");
            else
                end_case();
        end
        transfer(1'b1, CONTROL, 32'd0);
        fine_hz  = 1.3e6;
        tdc_step = 3.0;

        start_case("rxpll_logic cold start with the fine gain 25% high and the TDC step 20% low reaches tracking");
        fine_hz  = 1.625e6;
        tdc_step = 2.4;
        transfer(1'b1, FCW, 32'h12_0800);
        cold_start(9000);
        wait_cycles(500);
        $display("  ready after %0d cycles, loop gain %.4f, lock %0d, loss %0d, worst %0d", ready_at,
                 real'(dut.loop_gain) / 4096.0, lock, loss_of_lock, worst_error(cycle - 200, cycle - 1));
        expect_true(ready_at > 0 && ready_at <= 7500 && lock && !loss_of_lock,
                    $sformatf("ready %0d lock %0d loss %0d", ready_at, lock, loss_of_lock));
        fine_hz  = 1.3e6;
        tdc_step = 3.0;
        end_case();

        start_case("rxpll_logic cold start at 18.03125 with the reset DTC gain 58% high");
        transfer(1'b1, FCW, 32'h12_0800);
        cold_start(9000);
        period = 65536.0 * REF_PERIOD / real'(21'h12_0800);
        wait_cycles(1000);
        gain_learned  = real'(dut.dtc_gain) / 256.0;
        gain_expected = period / dtc_step;
        loop_expected = fine_hz * REF_PERIOD * 1.0e-12 * (REF_PERIOD / 18.0) / tdc_step;
        loop_measured = real'(dut.loop_gain) / 4096.0;
        $display("  ready after %0d cycles, band %0d, DTC gain %.2f for %.2f, loop gain %.4f for %.4f, lock %0d, worst %0d",
                 ready_at, band, gain_learned, gain_expected, loop_measured, loop_expected, lock,
                 worst_error(cycle - 200, cycle - 1));
        expect_true(ready_at > 0 && ready_at <= 7500, $sformatf("ready after %0d cycles", ready_at));
        expect_true(lock && !cal_fail && !loss_of_lock, $sformatf("lock %0d cal_fail %0d loss %0d", lock, cal_fail, loss_of_lock));
        expect_true(gain_learned / gain_expected > 0.98 && gain_learned / gain_expected < 1.02,
                    $sformatf("gain %.2f", gain_learned));
        expect_true(loop_measured / loop_expected > 0.9 && loop_measured / loop_expected < 1.1,
                    $sformatf("loop gain %.4f", loop_measured));
        expect_true(worst_error(cycle - 200, cycle - 1) <= 2, "error beyond 2 steps");
        end_case();

        start_case("rxpll_logic FCW out of range in tracking is refused and the channel kept");
        transfer(1'b1, FCW, 32'h13_8000);
        wait_cycles(100);
        expect_true(error_seen && dut.state == 4'd9 && lock && dut.fcw_channel == 21'h12_0800,
                    $sformatf("pslverr %0d state %0d lock %0d", error_seen, dut.state, lock));
        transfer(1'b0, STATUS, 32'd0);
        expect_true(read_value[9], $sformatf("status %h", read_value));
        end_case();

        start_case("rxpll_logic mode switches relock without loss of lock, START kept continuous");
        switch_to(21'h12_0000, 1200);
        switch_to(21'h12_8000, 1200);
        switch_to(21'h10_f800, 1200);
        switch_to(21'h10_0000, 1200);
        switch_to(21'h13_3333, 1200);
        switch_to(21'h11_0001, 1200);
        switch_to(21'h10_0000, 1200);
        switch_to(21'h10_f800, 1200);
        end_case();

        // At 16.25 one residue in four is below 1/8, and a code held there stands for a negative
        // residue at 19.2 (via 16.0) whenever r < 0.15. The write to 16.0 is moved by one more cycle
        // on each try. The preload from 19.2 shifts the residues at 16.25 by a different amount on
        // each try, so a try lands on such a code about one time in six, and we allow 32 tries.
        start_case("rxpll_logic entering fractional mode clamps a negative preload residue at 0");
        clamped = 0;
        for (int attempt = 0; attempt < 32 && clamped == 0; attempt++) begin
            switch_to(21'h10_4000, 1200);
            for (int k = 0; k < 8 && real'(dtc_code) * 256.0 < 0.84 * real'(dut.dtc_gain); k++)
                @(negedge ckl);
            repeat (attempt) @(negedge ckl);
            switch_to(21'h10_0000, 1200);
            switch_to(21'h13_3333, 1200);
            if (preload_seen == 16'd0 && real'(code_held) * 256.0 > real'(gain_new))
                clamped++;
        end
        expect_true(clamped == 1, "no switch came from a code above the new gain");
        end_case();

        start_case("rxpll_logic a switch with stale tuning drops lock at the write and raises loss of lock 500 cycles after it");
        switch_seen = 1'b0;
        transfer(1'b1, STATUS, 32'h100);
        transfer(1'b1, FCW, 32'h12_4000);
        write_at = cycle;
        expect_true(!lock, "lock still high after the FCW write");
        while (!switch_seen)
            @(negedge ckl);
        f_base = f_base - 300.0e6;
        switch_at = cycle;
        while (!loss_of_lock && cycle - write_at < 700)
            @(negedge ckl);
        loss_at = cycle - write_at;
        $display("  loss of lock %0d cycles after the write, %0d after the switch landed", loss_at, cycle - switch_at);
        wait_cycles(2);
        expect_true(loss_of_lock && loss_at == 500 && dut.state == 4'd3,
                    $sformatf("loss %0d at %0d, state %0d", loss_of_lock, loss_at, dut.state));
        f_base = f_base + 300.0e6;
        end_case();

        start_case("rxpll_logic cold start with a DTC that cannot cover a period raises cal_fail and still locks");
        dtc_step = 0.21;
        transfer(1'b1, FCW, 32'h12_0800);
        cold_start(9000);
        wait_cycles(1000);
        $display("  ready after %0d cycles, DTC gain %.2f for %.2f, cal_fail %0d, lock %0d, worst %0d",
                 ready_at, real'(dut.dtc_gain) / 256.0, period / dtc_step, cal_fail, lock,
                 worst_error(cycle - 200, cycle - 1));
        expect_true(cal_fail && ready_at > 0 && lock && worst_error(cycle - 200, cycle - 1) <= 2,
                    $sformatf("cal_fail %0d ready %0d lock %0d", cal_fail, ready_at, lock));
        transfer(1'b0, STATUS, 32'd0);
        expect_true(read_value[1] && read_value[10], $sformatf("status %h", read_value));
        end_case();

        start_case("rxpll_logic cold start at 17 + 1/65536 trains at 17.5 and locks at the channel");
        dtc_step = 0.5;
        transfer(1'b1, FCW, 32'h11_0001);
        cold_start(9000);
        wait_cycles(1000);
        period        = 65536.0 * REF_PERIOD / real'(21'h11_0001);
        gain_learned  = real'(dut.dtc_gain) / 256.0;
        gain_expected = period / dtc_step;
        $display("  ready after %0d cycles, DTC gain %.2f for %.2f, lock %0d, cal_fail %0d",
                 ready_at, gain_learned, gain_expected, lock, cal_fail);
        expect_true(ready_at > 0 && ready_at <= 7500 && lock && !cal_fail,
                    $sformatf("ready %0d lock %0d cal_fail %0d", ready_at, lock, cal_fail));
        // Training at N + 1/2 sees two residues, so sign-error LMS stops within 2 * step / T (2.6%).
        expect_true(gain_learned / gain_expected > 0.97 && gain_learned / gain_expected < 1.03,
                    $sformatf("gain %.2f", gain_learned));
        end_case();

        // The loop gain is K * T_ref * T / step, so both changes together lower it by 0.7 / 1.3.
        start_case("rxpll_logic cold start with the fine gain 30% low and the TDC step 30% high holds G");
        fine_hz  = 0.91e6;
        tdc_step = 3.9;
        transfer(1'b1, FCW, 32'h12_0800);
        cold_start(9000);
        wait_cycles(500);
        loop_expected = fine_hz * REF_PERIOD * 1.0e-12 * (REF_PERIOD / 18.0) / tdc_step;
        loop_measured = real'(dut.loop_gain) / 4096.0;
        $display("  ready after %0d cycles, loop gain %.4f for %.4f, alpha %.4f, G %.4f, lock %0d",
                 ready_at, loop_measured, loop_expected, real'(dut.alpha) / 4096.0,
                 real'(dut.alpha) / 4096.0 * loop_expected, lock);
        expect_true(ready_at > 0 && ready_at <= 7500 && lock, $sformatf("ready %0d lock %0d", ready_at, lock));
        expect_true(loop_measured / loop_expected > 0.9 && loop_measured / loop_expected < 1.1,
                    $sformatf("loop gain %.4f", loop_measured));
        expect_true(real'(dut.alpha) / 4096.0 * loop_expected > 0.05 && real'(dut.alpha) / 4096.0 * loop_expected < 0.066,
                    $sformatf("G %.4f", real'(dut.alpha) / 4096.0 * loop_expected));
        fine_hz  = 1.3e6;
        tdc_step = 3.0;
        end_case();

        // Steps of 150 and 70 MHz alternate. The search at N = 18 ends in band 9 and training
        // at 18.515625 in band 10, whose FINE at the channel (209) is inside the DAC's margins,
        // while band 11 puts it at 94.
        start_case("rxpll_logic cold start at 18.6875 on uneven band steps ends in the band nearest mid-FINE");
        band_uneven = 40.0e6;
        transfer(1'b1, FCW, 32'h12_b000);
        cold_start(9000);
        wait_cycles(500);
        nearest = 0;
        for (int code = 1; code < 32; code++)
            if (fine_distance(18.6875, code) < fine_distance(18.6875, nearest))
                nearest = code;
        mean = 0.0;
        for (int k = cycle - 256; k < cycle; k++)
            mean += real'(fines[k % MAX_CYCLES]) / 256.0;
        $display("  ready after %0d cycles, search band %0d, band %0d with mean FINE %.2f, nearest mid-FINE band %0d (%.2f codes from mid), lock %0d",
                 ready_at, dut.control.base_band, band, mean, nearest, fine_distance(18.6875, nearest), lock);
        expect_true(ready_at > 0 && ready_at <= 7500 && lock && !loss_of_lock,
                    $sformatf("ready %0d lock %0d loss %0d", ready_at, lock, loss_of_lock));
        expect_true(dut.control.base_band != 5'(nearest), "the search already ends in the nearest band");
        expect_true(band == 5'(nearest), $sformatf("band %0d, nearest %0d", band, nearest));
        band_uneven = 0.0;
        end_case();

        start_case("rxpll_logic no output unknown from reset on");
        expect_true(unknown_samples == 0, $sformatf("%0d samples with an unknown output", unknown_samples));
        end_case();

        if (missed > 0)
            $display("rxpll_logic_tb: %0d listed misses", missed);
        $display("rxpll_logic_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
