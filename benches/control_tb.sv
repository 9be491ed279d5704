// ------------------------------------------------------------------------------
// control_tb.sv            control logic cases around a discrete-time loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module control_tb;

    localparam real PERIOD = 8.0;
    localparam real FREF   = 0.125;          // GHz

    logic        clk = 1'b0;
    logic        reset = 1'b1;
    logic        write = 1'b0;
    logic [2:0]  address = '0;
    logic [23:0] write_data = '0;
    logic [23:0] read_data;
    logic        divided = 1'b0;
    logic        early = 1'b0;
    logic        sense;
    logic        tune_low = 1'b0;
    logic        tune_high = 1'b0;
    logic [4:0]  band;
    logic        qvco_enable;
    logic        swap;
    logic        preset;
    logic        loop_enable;
    logic [2:0]  icp;
    logic [3:0]  trim;
    logic        divider_enable;
    logic [3:0]  p;
    logic [9:0]  code;
    logic        lock;
    logic        calibration_fail;
    logic        lock_lost;
    logic        word_refused;

    synth_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Plant
    // ==========================================================================

    // Oscillator f = top - step x band + kv x (vtune - 1.25) in GHz, a tri-state
    // PFD and pump into a discrete proportional and integral path, a DTC of lsb
    // a code, and the arbiter with its trim. These stand in for the analog
    // blocks in this testbench only.
    real top, step, kv, lsb, dtc_offset, latency;
    real pump_offset, arbiter_offset, trim_step, droop, kp, ki;
    real vint, vprop;
    bit  start_wrong, early_late, stopped, force_low;

    real up_time, down_time;
    bit  up_pending, down_pending;
    bit  decision, decision_held;

    function automatic real vtune();
        return vint + vprop;
    endfunction

    function automatic real frequency(input int code_band, input real v);
        return top - step * code_band + kv * (v - 1.25);
    endfunction

    // the pump's window comparators on the integrating capacitor
    task automatic window();
        if (vint < 0.0) vint = 0.0;
        if (vint > 2.5) vint = 2.5;
        tune_low  = vint < 0.6 || force_low;
        tune_high = vint > 1.9;
    endtask

    bit sense_state;
    always @(posedge qvco_enable) begin
        sense_state = !start_wrong;
        start_wrong = 1'b0;
    end
    assign sense = qvco_enable && (sense_state ^ swap);

    task automatic pump(input real error);
        real charge;
        charge = error - pump_offset;
        vint  += ki * charge;
        vprop  = kp * charge;
        window();
        decision = error < arbiter_offset + (real'(trim) - 8.0) * trim_step;
        if (early_late) begin
            early         = decision_held;
            decision_held = decision;
        end else begin
            early = decision;
        end
    endtask

    // reference side of the PFD, the preset and the leakage
    always @(posedge clk) begin
        if (preset) begin
            vint  = 1.25;
            vprop = 0.0;
        end else if (!loop_enable) begin
            vint -= droop * PERIOD;
            vprop = 0.0;
        end
        window();

        if (!loop_enable) begin
            up_pending   = 1'b0;
            down_pending = 1'b0;
        end else if (down_pending) begin
            down_pending = 1'b0;
            pump(down_time - $realtime);
        end else if (!up_pending) begin
            up_pending = 1'b1;
            up_time    = $realtime;
        end
    end

    task automatic feedback_edge();
        divided = 1'b1;
        if (loop_enable) begin
            if (up_pending) begin
                up_pending = 1'b0;
                pump($realtime - up_time);
            end else if (!down_pending) begin
                down_pending = 1'b1;
                down_time    = $realtime;
            end
        end
    endtask

    always @(posedge divided) #2 divided = 1'b0;

    // divider and DTC: counts whole oscillator cycles from the release, with
    // the oscillator half a cycle into its period at the release
    real counted [256];
    real spanned [256];
    int  slot = 0;

    real cycles, delay, span;
    always begin
        wait (divider_enable && qvco_enable && !stopped);
        #(latency);
        cycles = 16.0 + real'(p) + 0.5;
        delay  = 0.0;
        while (divider_enable && qvco_enable) begin
            span = cycles / frequency(band, vtune());
            counted[slot] = cycles;
            spanned[slot] = span;
            slot = (slot + 1) % 256;
            #(span - delay);
            if (!divider_enable || !qvco_enable)
                break;
            cycles = 16.0 + real'(p);
            delay  = dtc_offset + real'(code) * lsb;
            #(delay);
            if (!stopped)
                feedback_edge();
        end
        wait (!divider_enable || !qvco_enable);
    end

    // first feedback edge after each release
    real released_at = 0.0;
    real first_edge  = 0.0;
    bit  first_pending;

    always @(posedge divider_enable) begin
        released_at   = $realtime;
        first_pending = 1'b1;
    end

    always @(posedge divided)
        if (first_pending) begin
            first_edge    = $realtime;
            first_pending = 1'b0;
        end

    // ==========================================================================
    // Checks
    // ==========================================================================

    int checks   = 0;
    int failures = 0;
    string name;

    task automatic expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("MISS %s: %s at %0t", name, what, $time);
        end
    endtask

    task automatic host_write(input logic [2:0] where, input logic [23:0] value);
        @(posedge clk);
        #1;
        write      = 1'b1;
        address    = where;
        write_data = value;
        @(posedge clk);
        #1;
        write = 1'b0;
    endtask

    task automatic host_read(input logic [2:0] where, output logic [23:0] value);
        @(negedge clk);
        address = where;
        #0.1;
        value = read_data;
    endtask

    task automatic cycles_wait(input int count);
        repeat (count) @(posedge clk);
    endtask

    // returns the cycles waited, or -1 at the limit
    task automatic wait_lock(input int limit, output int waited);
        waited = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            if (lock) begin
                waited = i;
                break;
            end
        end
    endtask

    // ==========================================================================
    // Channel words and nominal plant
    // ==========================================================================

    localparam logic [23:0] N_29_6 = 24'd14260634;
    localparam logic [23:0] N_30_0 = 24'd14680064;
    localparam logic [23:0] N_30_3 = 24'd14994637;
    localparam logic [23:0] N_30_8 = 24'd15518924;
    localparam logic [23:0] N_31_0 = 24'd15728640;
    localparam logic [23:0] N_29_5 = 24'd14155776;
    localparam int          GAIN_TRUE = 2464;
    localparam logic [23:0] CONTROL_DEFAULT = 24'h000520;

    real target;

    function automatic real ratio(input logic [23:0] word);
        return 16.0 + real'(word) / 1048576.0;
    endfunction

    function automatic int nearest_band(input real wanted);
        int best = 0;
        for (int b = 1; b < 32; b++)
            if ((frequency(b, 1.25) - wanted) ** 2 < (frequency(best, 1.25) - wanted) ** 2)
                best = b;
        return best;
    endfunction

    // oscillator frequency over the last 256 counts

    function automatic real ppm(input real wanted);
        real cycles_sum = 0.0;
        real time_sum = 0.0;
        for (int i = 0; i < 256; i++) begin
            cycles_sum += counted[i];
            time_sum   += spanned[i];
        end
        return (cycles_sum / time_sum - wanted) / wanted * 1.0e6;
    endfunction

    // gain that makes the DTC span one oscillator period
    function automatic int gain_true(input real wanted);
        return int'(4.0 / wanted / lsb);
    endfunction

    function automatic bit gain_near(input real wanted);
        return real'(dut.lms.gain) > 0.99 * real'(gain_true(wanted)) &&
               real'(dut.lms.gain) < 1.01 * real'(gain_true(wanted));
    endfunction

    task automatic plant(input real kv_wanted);
        top            = 4.2;
        step           = 0.031;
        kv             = kv_wanted;
        lsb            = 4.0 * 0.264 / real'(GAIN_TRUE);
        dtc_offset     = 0.1;
        latency        = 4.0 / 3.7875;
        pump_offset    = 0.0;
        arbiter_offset = 0.0;
        trim_step      = 2.5e-3;
        droop          = 0.0;
        // 2 pi x 1.5 MHz / 125 MHz of the error corrected in a cycle
        kp             = 0.075 * 3.8 / (PERIOD * kv);
        ki             = kp / 16.0;
        vint           = 1.25;
        vprop          = 0.0;
        start_wrong    = 1'b0;
        early_late     = 1'b0;
        stopped        = 1'b0;
        force_low      = 1'b0;
        up_pending     = 1'b0;
        down_pending   = 1'b0;
        decision_held  = 1'b0;
    endtask

    task automatic begin_case(input string title, input logic [23:0] word, input real kv_wanted);
        name = title;
        plant(kv_wanted);
        target = ratio(word) * FREF;
        reset  = 1'b1;
        cycles_wait(4);
        #1 reset = 1'b0;
        host_write(3'd3, 24'(GAIN_TRUE - 12));
        host_write(3'd0, word);
    endtask

    task automatic report_case();
        $display("case %s: band=%0d trim=%0d gain=%0d vtune=%.3f error_ppm=%.2f lock=%0d fail=%0d lost=%0d",
                 name, band, trim, dut.lms.gain, vtune(), ppm(target), lock,
                 calibration_fail, lock_lost);
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================

    int          waited;
    logic [23:0] value;
    logic [11:0] gain_before;
    logic [3:0]  trim_before;
    logic [4:0]  band_before;
    int          changes;

    task automatic cold_start(input string title, input logic [23:0] word);
        begin_case(title, word, 0.060);
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        expect_true("band nearest the target", band == 5'(nearest_band(target)));
        expect_true("vtune inside 0.6 to 1.9 V", vtune() > 0.6 && vtune() < 1.9);
        cycles_wait(8000);
        expect_true("within 10 ppm", ppm(target) < 10.0 && ppm(target) > -10.0);
        expect_true("gain within 1% of the DTC", gain_near(target));
        expect_true("no status raised", !calibration_fail && !lock_lost && !word_refused);
        expect_true("sense correct", sense);
        report_case();
    endtask

    task automatic gain_holds(input string title, input logic [23:0] word);
        begin_case(title, word, 0.060);
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        gain_before = dut.lms.gain;
        cycles_wait(8000);
        expect_true("gain held", dut.lms.gain == gain_before);
        expect_true("no status raised", !calibration_fail && !lock_lost);
        report_case();
    endtask

    task automatic mismatch(input string title, input real offset, input bit late);
        begin_case(title, N_29_6, 0.060);
        pump_offset = offset;
        early_late  = late;
        if (late)
            host_write(3'd1, CONTROL_DEFAULT | 24'h800);
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        cycles_wait(8000);
        expect_true("trim moved toward the offset",
                    offset > 0.0 ? trim > 4'd9 : offset < 0.0 ? trim < 4'd7 : 1'b1);
        expect_true("gain within 1% of the DTC", gain_near(target));
        expect_true("no status raised", !calibration_fail && !lock_lost);
        report_case();
    endtask

    // The band is forced into the sequencer's held band while it idles in
    // BIAS, so the icp output is read as the logic indexes it at each band.
    logic [4:0] forced_band;

    task automatic every_band_icp(input string what, input logic [23:0] table_word);
        logic [2:0] wanted;
        int         wrong = 0;
        force dut.control.held_band = forced_band;
        for (int b = 0; b < 32; b++) begin
            forced_band = 5'(b);
            #0.1;
            wanted = dut.icp_by_band ? table_word[3 * (b / 4) +: 3] : 3'd4;
            if (band != 5'(b) || icp !== wanted)
                wrong++;
        end
        release dut.control.held_band;
        expect_true(what, wrong == 0);
    endtask

    // the trim loop must stay off from a band step until TRACK's settling count
    task automatic band_step(input string title, input real offset, input logic [3:0] settled_code);
        int early_run;
        begin_case(title, N_30_3, 0.060);
        pump_offset = offset;
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        cycles_wait(2000);
        expect_true("trim settled at the end code before the step",
                    trim == settled_code && dut.trim_settled);
        band_before = band;
        force_low = 1'b1;
        window();
        early_run = 0;
        for (int i = 0; i < 80; i++) begin
            @(posedge clk);
            if (dut.trim_run && (dut.state >= 4'd5 && dut.state <= 4'd7))
                early_run++;
        end
        force_low = 1'b0;
        window();
        expect_true("band stepped up by one", band == band_before + 5'd1);
        for (int i = 0; i < 40000 && !lock; i++) begin
            @(posedge clk);
            if (dut.trim_run && ((dut.state >= 4'd5 && dut.state <= 4'd7) ||
                                 (dut.state == 4'd8 && dut.control.timer < 13'd511)))
                early_run++;
        end
        expect_true("trim loop off from the step to the settling count", early_run == 0);
        expect_true("lock declared again", lock);
        cycles_wait(2000);
        expect_true("trim loop running again", dut.trim_run);
        expect_true("no status raised", !calibration_fail && !lock_lost);
        report_case();
    endtask

    initial begin
        sense_state = 1'b1;
        plant(0.060);

        // registers after reset
        name = "registers";
        cycles_wait(4);
        #1 reset = 1'b0;
        host_read(3'd0, value);
        expect_true("channel resets to 30.3", value == N_30_3);
        host_read(3'd1, value);
        expect_true("control reset value", value == CONTROL_DEFAULT);
        host_read(3'd2, value);
        expect_true("icp table of code 4", value == 24'h924924);
        expect_true("icp nominal", icp == 3'd4);
        every_band_icp("icp 4 for every band, fixed code", 24'h924924);
        host_write(3'd1, CONTROL_DEFAULT | 24'h4);
        every_band_icp("icp 4 for every band, reset table", 24'h924924);
        host_write(3'd2, 24'h000007 << 3 * 4);
        expect_true("icp by band from the table", icp == (band[4:2] == 3'd4 ? 3'd7 : 3'd0));
        every_band_icp("icp by band, entry k for bands 4k to 4k + 3", 24'h000007 << 3 * 4);
        host_write(3'd1, CONTROL_DEFAULT);
        host_write(3'd2, 24'h924924);
        host_read(3'd4, value);
        expect_true("trim starts mid-code", value == 24'd8);
        host_read(3'd3, value);
        expect_true("gain reset value", value == 24'd2048);

        // refused words
        name = "refused";
        host_write(3'd0, N_31_0);
        host_read(3'd0, value);
        expect_true("31.0 refused", word_refused && value == N_30_3);
        host_write(3'd5, 24'h8);
        expect_true("refusal cleared by a write of one", !word_refused);
        host_write(3'd0, N_29_5);
        host_read(3'd0, value);
        expect_true("29.5 refused", word_refused && value == N_30_3);
        host_write(3'd0, N_29_6 - 24'd1);
        host_read(3'd0, value);
        expect_true("just under 29.6 refused", word_refused && value == N_30_3);
        host_write(3'd0, N_30_8);
        host_read(3'd0, value);
        expect_true("30.8 taken", !word_refused && value == N_30_8);

        // cold starts over the channel
        cold_start("cold_3700", N_29_6);
        cold_start("cold_3787", N_30_3);
        cold_start("cold_3850", N_30_8);

        // quiet channels, where the LMS has no gradient
        gain_holds("integer_30", N_30_0);
        gain_holds("near_integer", N_30_0 + 24'd3);

        // pump mismatch and a late arbiter
        mismatch("mismatch_plus", 0.010, 1'b0);
        mismatch("mismatch_minus", -0.010, 1'b0);
        mismatch("early_late", 0.0, 1'b1);

        // channel change in lock
        begin_case("channel_change", N_29_6, 0.060);
        wait_lock(40000, waited);
        host_write(3'd0, N_30_8);
        target = ratio(N_30_8) * FREF;
        cycles_wait(8);
        expect_true("lock cleared by the new word", !lock);
        wait_lock(40000, waited);
        expect_true("relocked", waited >= 0);
        expect_true("band nearest 3.85 GHz", band == 5'(nearest_band(target)));
        cycles_wait(2000);
        expect_true("within 10 ppm at 3.85 GHz", ppm(target) < 10.0 && ppm(target) > -10.0);
        expect_true("no loss of lock raised", !lock_lost && !calibration_fail);
        report_case();

        // loss of lock: the oscillator moves by two bands
        begin_case("loss_of_lock", N_30_3, 0.060);
        wait_lock(40000, waited);
        top = top + 0.2;
        for (int i = 0; i < 20000 && !lock_lost; i++)
            @(posedge clk);
        expect_true("loss of lock raised", lock_lost);
        cycles_wait(8);
        wait_lock(40000, waited);
        expect_true("relocked after the search", waited >= 0);
        expect_true("band nearest the moved target", band == 5'(nearest_band(target)));
        cycles_wait(2000);
        expect_true("within 10 ppm", ppm(target) < 10.0 && ppm(target) > -10.0);
        expect_true("loss of lock stays raised", lock_lost);
        report_case();

        // standby and wake
        standby_case("standby", 1'b0, 0.060, 0.0, 4.0 / 3.7875, 1.25, 0, 1'b0, 4);
        standby_case("standby_channel", 1'b1, 0.060, 0.0, 4.0 / 3.7875, 1.25, 0, 1'b0, 4);
        standby_case("standby_window", 1'b0, 0.020, 0.030 / 1.0e5, 3.0 / 3.7875, 0.61, 0, 1'b0, 4);
        standby_case("standby_window_held", 1'b0, 0.020, 0.030 / 1.0e5, 3.0 / 3.7875, 0.61, 200, 1'b0, 4);
        standby_case("standby_other_sense", 1'b0, 0.060, 0.0, 4.0 / 3.7875, 1.25, 0, 1'b1, 4);
        standby_case("standby_release_past_p", 1'b0, 0.060, 0.0, 4.0 / 3.7875, 1.25, 0, 1'b0, 15);

        // the window rule after lock
        begin_case("window_step", N_30_3, 0.060);
        wait_lock(40000, waited);
        band_before = band;
        force_low = 1'b1;
        window();
        cycles_wait(80);
        force_low = 1'b0;
        window();
        expect_true("band stepped up by one", band == band_before + 5'd1);
        expect_true("lock cleared for the reacquisition", !lock);
        wait_lock(40000, waited);
        expect_true("lock declared again", waited >= 0);
        expect_true("no status raised", !calibration_fail && !lock_lost);
        report_case();

        // band steps with the trim settled at either end code
        band_step("band_step_trim_15", 0.017, 4'd15);
        band_step("band_step_trim_0", -0.019, 4'd0);

        // a DTC short of one period rails the LMS after lock
        begin_case("lms_rail", N_29_6, 0.060);
        lsb = 0.26e-3;
        host_write(3'd3, 24'd4060);
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        for (int i = 0; i < 40000 && !calibration_fail; i++)
            @(posedge clk);
        expect_true("calibration failure raised", calibration_fail);
        cycles_wait(4);
        host_read(3'd5, value);
        expect_true("cause is the LMS gain", value[16:14] == 3'b010);
        expect_true("gain at the rail", dut.lms.gain == 12'hfff);
        expect_true("lock cleared", !lock);
        expect_true("loop off and preset on", !loop_enable && preset);
        cycles_wait(4000);
        expect_true("lock stays clear in FAILED", !lock && dut.state == 4'd11);
        expect_true("no loss of lock raised", !lock_lost);
        report_case();

        // wrong sense at start
        begin_case("wrong_sense", N_30_3, 0.060);
        start_wrong = 1'b1;
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        expect_true("swap set", swap);
        expect_true("sense correct after swap", sense);
        report_case();

        // calibration that cannot succeed
        begin_case("below_every_band", N_29_6, 0.060);
        top = 4.8;
        wait_lock(30000, waited);
        expect_true("no lock", waited < 0);
        expect_true("calibration failure raised", calibration_fail);
        expect_true("band search ends at code 31", band == 5'd31);
        host_read(3'd5, value);
        expect_true("cause is the band search", value[16:14] == 3'b001);
        report_case();

        name = "failed_standby";
        band_before = band;
        host_write(3'd1, CONTROL_DEFAULT | 24'h1);
        cycles_wait(1000);
        host_write(3'd1, CONTROL_DEFAULT);
        changes = 0;
        for (int i = 0; i < 15000; i++) begin
            @(posedge clk);
            if (loop_enable || lock)
                changes++;
        end
        host_read(3'd5, value);
        expect_true("FAILED held through the wake", value[8:5] == 4'd11);
        expect_true("loop kept off after the wake", changes == 0 && preset);
        expect_true("causes unchanged", calibration_fail && value[16:14] == 3'b001);
        expect_true("band kept", band == band_before);
        report_case();

        begin_case("above_every_band", N_30_8, 0.060);
        top = 3.75;
        wait_lock(30000, waited);
        expect_true("no lock", waited < 0);
        expect_true("calibration failure raised", calibration_fail);
        expect_true("band search ends at code 0", band == 5'd0);
        report_case();

        begin_case("trim_end", N_30_3, 0.060);
        arbiter_offset = -0.060;
        wait_lock(40000, waited);
        expect_true("no lock", waited < 0);
        expect_true("calibration failure raised", calibration_fail);
        expect_true("trim at an end code", trim == 4'd0 || trim == 4'd15);
        host_read(3'd5, value);
        expect_true("cause is the trim", value[16:14] == 3'b100);
        report_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // ==========================================================================
    // Standby
    // ==========================================================================

    task automatic standby_case(input string title, input bit new_word, input real kv_wanted,
                                input real leak, input real first_latency, input real lock_point,
                                input int hold_low, input bit other_sense,
                                input logic [3:0] release_count);
        bit  swap_before;
        real wake;
        int  low_cycles;
        int  relock;
        int  stale_locked;
        real oscillator_period, offset, expected, deviation;
        begin_case(title, N_30_3, kv_wanted);
        // the band whose window holds the lock at lock_point
        top = target + 14 * step - kv * (lock_point - 1.25);
        wait_lock(40000, waited);
        expect_true("lock declared", waited >= 0);
        cycles_wait(4000);
        gain_before = dut.lms.gain;
        trim_before = trim;
        band_before = band;
        droop       = leak;
        host_write(3'd1, CONTROL_DEFAULT | 24'h1);
        cycles_wait(12500);
        expect_true("held in standby", band == band_before && trim == trim_before &&
                                       dut.lms.gain == gain_before && !qvco_enable &&
                                       !loop_enable && !divider_enable && !preset);
        if (new_word) begin
            host_write(3'd0, N_29_6);
            target = ratio(N_29_6) * FREF;
        end
        latency = first_latency;
        swap_before = swap;
        start_wrong = other_sense;
        host_write(3'd1, (CONTROL_DEFAULT & ~24'h3c0) | {14'd0, release_count, 6'd0});
        droop = 0.0;
        wake  = $realtime;
        changes      = 0;
        low_cycles   = 0;
        relock       = -1;
        stale_locked = 0;
        // tune_low may be held on past the loop's own recovery, to stand for a
        // slower loop than this plant
        for (int i = 0; i < 30000 && !(lock && $realtime - wake > 4000.0); i++) begin
            @(posedge clk);
            force_low = i < hold_low;
            window();
            if (band != band_before)
                changes++;
            if (tune_low)
                low_cycles++;
            if (!lock)
                relock = 0;
            else if (relock == 0)
                relock = i;
            if (dut.state == 4'd9 && relock <= 0)
                stale_locked++;
        end
        $display("case %s: tune_low for %0d cycles after wake, lock again after %0d cycles",
                 name, low_cycles, relock);
        expect_true("lock declared again", lock);
        if (new_word) begin
            expect_true("band searched for 29.6", band == 5'(nearest_band(target)));
        end else begin
            expect_true("band kept through the wake", changes == 0);
            expect_true("within 10 ppm 4 us after wake", ppm(target) < 10.0 && ppm(target) > -10.0);
        end
        if (hold_low > 0)
            expect_true("tune_low held over the window rule's 64 cycles", low_cycles > 64);
        expect_true("LOCKED entered only on a lock declared after the wake", stale_locked == 0);
        if (other_sense) begin
            expect_true("swap changed by the sense read at the wake", swap != swap_before);
            expect_true("sense right after the wake", sense);
        end

        // The plant starts the first count half a cycle into the oscillator
        // period and adds the DTC offset. The residue held at standby may move
        // the edge by half a period at most. A release count that reaches past
        // P at N = 30.3 leaves the first count at 16 cycles, and the DTC code
        // then adds up to one period.
        if (!new_word) begin
            oscillator_period = 1.0 / frequency(band, vtune());
            offset    = first_edge - released_at - PERIOD;
            if (release_count < 4'd14) begin
                expected  = first_latency + 0.5 * oscillator_period + dtc_offset
                            - real'(release_count) * oscillator_period;
                deviation = offset > expected ? offset - expected : expected - offset;
                expect_true("first feedback edge within half a period of its latency",
                            deviation <= 0.5 * oscillator_period + 0.005);
            end else begin
                expected  = first_latency + 16.5 * oscillator_period + dtc_offset - PERIOD;
                expect_true("first count held at 16 cycles",
                            offset > expected - 0.005 && offset < expected + oscillator_period);
            end
            $display("case %s: first feedback edge %.1f ps after the reference edge, %.1f ps expected",
                     name, 1.0e3 * offset, 1.0e3 * expected);
        end
        cycles_wait(600);
        expect_true("trim loop running again after the wake", dut.trim_run);
        expect_true("no status raised", !calibration_fail && !lock_lost && !word_refused);
        report_case();
    endtask

endmodule
