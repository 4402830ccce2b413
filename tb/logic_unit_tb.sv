`timescale 1ns / 1ps

module logic_unit_tb;

    localparam logic [3:0] CONTROL   = 4'h0;
    localparam logic [3:0] STATUS    = 4'h1;
    localparam logic [3:0] BAND      = 4'h2;
    localparam logic [3:0] TRIM      = 4'h3;
    localparam logic [3:0] LOCK_IN   = 4'h4;
    localparam logic [3:0] LOCK_OUT  = 4'h5;
    localparam logic [3:0] LOSSES    = 4'h6;
    localparam logic [3:0] CAL_COUNT = 4'h7;
    localparam logic [3:0] BALANCE   = 4'h8;

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] TRACK   = 4'd4;
    localparam logic [3:0] HOLD    = 4'd5;
    localparam logic [3:0] CAL     = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] WAKE    = 4'd8;

    // loop stand-in scale
    localparam real LINE_GAIN = 0.6;   // ps of skew per mV of VC
    localparam real VC_LIMIT  = 50.0;  // mV from vmid where the flags set
    localparam real VC_RAIL   = 65.0;  // mV from vmid, pump compliance
    localparam real CODE_PS   = 0.68;  // balance step, 0.02 of a 34 ps overlap

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       lead = 1'b0;
    logic       outside = 1'b0;
    logic       vc_high = 1'b0;
    logic       vc_low = 1'b0;
    logic       bus_sel = 1'b0;
    logic       bus_write = 1'b0;
    logic [3:0] bus_addr = 4'h0;
    logic [7:0] bus_wdata = 8'h00;

    logic [2:0] band_a;
    logic [2:0] band_b;
    logic       run;
    logic [3:0] trim;
    logic [5:0] balance;
    logic       cal;
    logic       pump_en;
    logic       preset;
    logic       clear;
    logic       gated;
    logic       cmp_arm;
    logic       bias_en;
    logic       locked;
    logic       cal_fail;
    logic [7:0] bus_rdata;

    abaskew_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .lead      (lead),
        .outside   (outside),
        .vc_high   (vc_high),
        .vc_low    (vc_low),
        .band_a    (band_a),
        .band_b    (band_b),
        .run       (run),
        .trim      (trim),
        .balance   (balance),
        .cal       (cal),
        .pump_en   (pump_en),
        .preset    (preset),
        .clear     (clear),
        .gated     (gated),
        .cmp_arm   (cmp_arm),
        .bias_en   (bias_en),
        .locked    (locked),
        .cal_fail  (cal_fail),
        .bus_sel   (bus_sel),
        .bus_write (bus_write),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata)
    );

    wire [3:0] state = dut.state;
    wire       cal_done = dut.cal_done;

    always #1 clk = !clk;

    real gain;       // loop gain per update at the default trim
    real band_step;  // ps
    real window;     // ps
    real offset;     // skew at D = 0 and VC at vmid, ps
    real drift;      // offset change per logic cycle, ps
    real narrow_step;  // the two band steps from D = narrow_from, ps
    int  narrow_from = 8;
    logic one_sided_expected = 1'b0;
    real leak;       // VC change per logic cycle with the pump off, mV
    real pump_offset;  // UP-equivalent width of the pump at equal pulses, ps
    real vc;         // VCA - vmid, mV

    int  cycle = 0;
    int  failures = 0;
    int  cases = 0;

    // step and crossing counts for the one-step-per-crossing checks
    logic watch_steps = 1'b0;
    int   crossings;
    int   steps;
    int   arms;

    function automatic int binary(input logic [2:0] gray);
        logic [2:0] value;
        value[2] = gray[2];
        value[1] = value[2] ^ gray[1];
        value[0] = value[1] ^ gray[0];
        return int'(value);
    endfunction

    // Icarus 13 miscounts $countones and $isunknown of an expression, so the
    // bits are counted here
    function automatic int changed_bits(input logic [2:0] now, input logic [2:0] previous);
        int count;
        count = 0;
        for (int i = 0; i < 3; i++)
            if (now[i] !== previous[i])
                count++;
        return count;
    endfunction

    function automatic int difference();
        return binary(band_a) - binary(band_b);
    endfunction

    function automatic logic narrow(input int code);
        return code >= narrow_from && code < narrow_from + 2;
    endfunction

    // delay of D's bands from D = 0
    function automatic real position(input int code);
        real total;
        total = 0.0;
        for (int k = 0; k < code; k++)
            total += narrow(k) ? narrow_step : band_step;
        for (int k = -1; k >= code; k--)
            total -= narrow(k) ? narrow_step : band_step;
        return total;
    endfunction

    function automatic real skew();
        return offset - position(difference()) + LINE_GAIN * vc;
    endfunction

    function automatic real pump_gain();
        return gain * (4 + trim) / 8.0 * (cal ? 0.125 : 1.0);
    endfunction

    function automatic real clamp(input real value);
        if (value > VC_RAIL)
            return VC_RAIL;
        if (value < -VC_RAIL)
            return -VC_RAIL;
        return value;
    endfunction

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL cycle %0d: %s", cycle, what);
        end
    endtask

    // sensor and pump: one update multiplies the skew by (1 - K), and the
    // loop settles where the pump's offset less the balance's share is met
    task automatic compare();
        real error;
        error   = skew();
        lead    = error > 0.0;
        outside = error > window || error < -window;
        if (pump_en)
            vc = clamp(vc - pump_gain() * (error + pump_offset - CODE_PS * $signed(balance)) / LINE_GAIN);
    endtask

    // continuous mode compares eight pairs a logic cycle, the vc flags are
    // sampled on the clock
    always @(posedge clk) begin
        cycle++;
        #0.1;
        vc_high = vc > VC_LIMIT;
        vc_low  = vc < -VC_LIMIT;
        offset  = offset + drift;
        if (preset)
            vc = 0.0;
        else if (!pump_en)
            vc = clamp(vc + leak);
        if (run && !clear && !gated)
            repeat (8) compare();
    end

    // gated mode compares one pair an arm
    always @(posedge cmp_arm) begin
        #0.2;
        if (run && !clear && gated)
            compare();
    end

    // band codes: gray, one step of one line a cycle
    logic [2:0] band_a_before = 3'b110;
    logic [2:0] band_b_before = 3'b110;
    logic       vc_high_before = 1'b0;
    logic       vc_low_before = 1'b0;

    logic       known;
    int         bits_a;
    int         bits_b;

    always @(posedge clk) begin
        #0.05;
        known  = ^{band_a, band_b, run, trim, balance, cal, pump_en, preset, clear, gated, cmp_arm,
                   bias_en, locked, cal_fail, bus_rdata} !== 1'bx;
        bits_a = changed_bits(band_a, band_a_before);
        bits_b = changed_bits(band_b, band_b_before);
        if (rst_n) begin
            check(known, "no unknown output");
            check(bits_a <= 1, "band_a moves one gray bit");
            check(bits_b <= 1, "band_b moves one gray bit");
            check(band_a == band_a_before || band_b == band_b_before, "one line moves a cycle");
            check(binary(band_a) - binary(band_a_before) <= 1 &&
                  binary(band_a_before) - binary(band_a) <= 1, "band_a moves one step");
            check(binary(band_b) - binary(band_b_before) <= 1 &&
                  binary(band_b_before) - binary(band_b) <= 1, "band_b moves one step");
            if (watch_steps && (band_a != band_a_before || band_b != band_b_before))
                steps++;
        end
        band_a_before = band_a;
        band_b_before = band_b;
    end

    always @(posedge clk) begin
        #0.15;
        if (watch_steps && ((vc_high && !vc_high_before) || (vc_low && !vc_low_before)))
            crossings++;
        vc_high_before = vc_high;
        vc_low_before  = vc_low;
    end

    always @(posedge cmp_arm)
        arms++;

    // bus
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        bus_sel   = 1'b1;
        bus_write = 1'b1;
        bus_addr  = address;
        bus_wdata = data;
        @(negedge clk);
        bus_sel   = 1'b0;
        bus_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        bus_addr = address;
        #0.1 data = bus_rdata;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [7:0] value,
                                   input string what);
        logic [7:0] data;
        read_register(address, data);
        check(data === value, $sformatf("%s reads 0x%02h, not 0x%02h", what, data, value));
    endtask

    // reset with a fresh loop
    task automatic restart(input real loop_gain, input real step, input real width,
                           input real start_offset);
        gain      = loop_gain;
        band_step = step;
        window    = width;
        offset    = start_offset;
        drift     = 0.0;
        leak      = 0.0;
        pump_offset = 0.0;
        vc        = 0.0;
        lead      = 1'b0;
        outside   = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    task automatic wait_for(input logic [3:0] wanted, input int limit, output int waited);
        waited = 0;
        while (state != wanted && waited < limit) begin
            @(posedge clk);
            #0.3;
            waited++;
        end
    endtask

    task automatic wait_locked(input int limit, output int waited);
        waited = 0;
        while (!locked && waited < limit) begin
            @(posedge clk);
            #0.3;
            waited++;
        end
    endtask

    // first D past the sign change of the skew, from D = 0 and VC at vmid
    function automatic int expected_search(input real start_offset, input real step);
        int count;
        count = 0;
        if (start_offset > 0.0) begin
            while (start_offset - count * step > 0.0)
                count++;
            return count;
        end
        while (start_offset - count * step <= 0.0)
            count--;
        return count;
    endfunction

    // cold start, band search and lock
    task automatic cold_start(input real start_offset, input logic gated_mode);
        int bias_cycle;
        int run_cycle;
        int release_cycle;
        int track_cycle;
        int preset_fall;
        int found;
        int waited;
        logic searched;

        cases++;
        restart(0.3, 10.0, 5.0, start_offset);
        bias_cycle    = -1;
        run_cycle     = -1;
        release_cycle = -1;
        track_cycle   = -1;
        preset_fall   = -1;
        searched      = 1'b0;
        found         = 99;
        write_register(CONTROL, {6'b0, gated_mode, 1'b1});
        for (int i = 0; i < 200 && track_cycle < 0; i++) begin
            @(posedge clk);
            #0.3;
            if (bias_cycle < 0 && bias_en)
                bias_cycle = cycle;
            if (run_cycle < 0 && run)
                run_cycle = cycle;
            if (release_cycle < 0 && run_cycle >= 0 && !clear)
                release_cycle = cycle;
            if (preset_fall < 0 && release_cycle >= 0 && !preset)
                preset_fall = cycle;
            if (state == SEARCH)
                searched = 1'b1;
            if (pump_en) begin
                track_cycle = cycle;
                found = difference();
            end
            if (run_cycle < 0)
                check(!pump_en && clear && preset, "sensor clear and pump off before run");
            if (release_cycle < 0)
                check(!pump_en, "pump off until the sensor is released");
        end
        check(run_cycle - bias_cycle == 16, $sformatf("run %0d cycles after bias, not 16",
                                                       run_cycle - bias_cycle));
        check(release_cycle - run_cycle == 3, $sformatf("clear released %0d cycles after run",
                                                         release_cycle - run_cycle));
        check(searched, "band search ran");
        check(preset_fall == track_cycle, "preset falls as the pump turns on");
        check(found == expected_search(start_offset, band_step),
              $sformatf("search ended at D = %0d, not %0d", found,
                        expected_search(start_offset, band_step)));
        check(gated == gated_mode, "gated as the control register sets it");
        wait_locked(200, waited);
        check(locked, "cold start locks");
        check(skew() < window && skew() > -window, "skew inside the window at lock");
        arms = 0;
        repeat (50) @(posedge clk);
        #0.3;
        check(arms == (gated_mode ? 50 : 0), $sformatf("%0d arms in 50 cycles", arms));
    endtask

    // tracking across band boundaries: one band step per crossing
    task automatic crossing_steps(input logic gated_mode, input real loop_gain, input real step,
                                  input real width);
        int waited;
        int start_difference;

        cases++;
        restart(loop_gain, step, width, -5.1 * step);
        write_register(CONTROL, {6'b0, gated_mode, 1'b1});
        wait_locked(400, waited);
        check(locked, "locked before the ramp");
        start_difference = difference();
        crossings = 0;
        steps = 0;
        watch_steps = 1'b1;
        drift = 0.12;
        repeat (1000) begin
            @(posedge clk);
            check(state == TRACK, "tracking through the ramp");
        end
        drift = 0.0;
        repeat (100) @(posedge clk);
        watch_steps = 1'b0;
        $display("%0s tracking K %0.2f S %0.0f W %0.0f: %0d crossings, %0d band steps",
                 gated_mode ? "gated" : "continuous", loop_gain, step, width, crossings, steps);
        check(crossings >= 5, $sformatf("only %0d crossings in the ramp", crossings));
        check(steps == crossings, $sformatf("%0d band steps for %0d crossings (%0s)", steps,
                                            crossings, gated_mode ? "gated" : "continuous"));
        check(difference() - start_difference == steps, "every step towards the ramp");
        check(locked, "locked after the ramp");
    endtask

    // calibration to K = 0.3
    task automatic calibrate(input real loop_gain, input real step, input real width,
                             input real start_offset, input logic can_succeed);
        int waited;
        int start_difference;
        int excursion;
        logic [7:0] count;
        real trimmed;

        cases++;
        restart(loop_gain, step, width, start_offset);
        write_register(CONTROL, 8'h11);
        wait_for(CAL, 2000, waited);
        check(state == CAL, "calibration starts after the band search");
        start_difference = difference();
        excursion = 0;
        waited = 0;
        while (!cal_done && waited < 60000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if (difference() - start_difference > excursion)
                excursion = difference() - start_difference;
            if (start_difference - difference() > excursion)
                excursion = start_difference - difference();
        end
        check(cal_done, "calibration ends");
        read_register(CAL_COUNT, count);
        trimmed = loop_gain * (4 + trim) / 8.0;
        $display("calibration K %0.2f S %0.0f W %0.0f D %0d: trim %0d, K %0.3f, Dsum %0d, cal_fail %0d, %0d cycles",
                 loop_gain, step, width, start_difference, trim, trimmed, count, cal_fail, waited);
        check(excursion <= 4, $sformatf("D moved %0d bands from its start", excursion));
        if (can_succeed) begin
            check(!cal_fail, "calibration succeeds");
            check(excursion == (start_difference > 5 || start_difference < -5 || one_sided_expected ? 4 : 2),
                  $sformatf("D moved %0d bands from its start at D = %0d", excursion, start_difference));
            check(trimmed >= 0.25 && trimmed <= 0.35,
                  $sformatf("trimmed K %0.3f outside 0.25 to 0.35", trimmed));
        end else begin
            check(cal_fail, "calibration failure flagged");
            check(trim == 4'd4, "default trim kept after a failure");
            check($signed(balance) == expected_balance(0.0), "balance reached kept after a failure");
        end
        repeat (2) @(posedge clk);
        #0.3;
        check(!cal && state == TRACK, "tracking after the calibration");
        wait_locked(2000, waited);
        check(locked, "locks after the calibration");
        check(difference() == start_difference,
              $sformatf("calibration ends at D = %0d, not %0d", difference(), start_difference));
    endtask

    // register map
    task automatic registers();
        int moves;
        int first_move;
        int last_move;
        logic [2:0] last_a;
        logic [2:0] last_b;
        cases++;
        restart(0.3, 10.0, 5.0, 3.0);
        expect_register(CONTROL, 8'h00, "control after reset");
        expect_register(STATUS, 8'h00, "status after reset");
        expect_register(BAND, 8'h44, "band after reset");
        expect_register(TRIM, 8'h04, "trim after reset");
        expect_register(LOCK_IN, 8'h04, "lock_in after reset");
        expect_register(LOCK_OUT, 8'h04, "lock_out after reset");
        expect_register(LOSSES, 8'h00, "losses after reset");
        expect_register(CAL_COUNT, 8'h00, "cal_count after reset");
        expect_register(BALANCE, 8'h00, "balance after reset");
        expect_register(4'hc, 8'h00, "unused address");
        check(band_a == 3'b110 && band_b == 3'b110, "band 4 leaves as gray 110");
        check(trim == 4'd4, "trim 4 after reset");

        write_register(CONTROL, 8'h16);
        expect_register(CONTROL, 8'h16, "control");
        write_register(CONTROL, 8'h00);
        write_register(TRIM, 8'hfb);
        expect_register(TRIM, 8'h0b, "trim");
        check(trim == 4'd11, "trim pins follow the register");
        write_register(BALANCE, 8'h33);
        expect_register(BALANCE, 8'hf3, "balance, sign-extended");
        check($signed(balance) == -13, "balance pins follow the register in two's complement");
        write_register(BALANCE, 8'hdf);
        expect_register(BALANCE, 8'h1f, "balance at its top");
        write_register(BALANCE, 8'h20);
        expect_register(BALANCE, 8'he0, "balance at its bottom");
        check($signed(balance) == -32, "balance pins at -32");
        write_register(BALANCE, 8'h00);
        write_register(LOCK_IN, 8'h09);
        write_register(LOCK_OUT, 8'h07);
        expect_register(LOCK_IN, 8'h09, "lock_in");
        expect_register(LOCK_OUT, 8'h07, "lock_out");
        write_register(STATUS, 8'hff);
        write_register(LOSSES, 8'hff);
        write_register(CAL_COUNT, 8'hff);
        expect_register(STATUS, 8'h00, "status after a write");
        expect_register(LOSSES, 8'h00, "losses after a write");
        expect_register(CAL_COUNT, 8'h00, "cal_count after a write");

        // band write walked a step a cycle
        write_register(BAND, 8'h71);
        moves = 0;
        first_move = -1;
        last_move = -1;
        last_a = band_a;
        last_b = band_b;
        repeat (12) begin
            @(posedge clk);
            #0.3;
            if (band_a != last_a || band_b != last_b) begin
                moves++;
                if (first_move < 0)
                    first_move = cycle;
                last_move = cycle;
            end
            last_a = band_a;
            last_b = band_b;
        end
        expect_register(BAND, 8'h71, "band after the walk");
        check(binary(band_a) == 1 && binary(band_b) == 7, "band pins after the walk");
        check(moves == 6 && last_move - first_move == 5,
              $sformatf("walk of six steps took %0d moves over %0d cycles", moves,
                        last_move - first_move + 1));

        // calibration request reads back until served
        write_register(CONTROL, 8'h20);
        expect_register(CONTROL, 8'h20, "pending calibration request");
    endtask

    // standby with drift, then the wake sequence
    task automatic standby_wake();
        int waited;
        int run_cycle;
        int lock_cycle;
        int kept_difference;
        logic [2:0] kept_a;
        logic [2:0] kept_b;
        logic [3:0] kept_trim;

        cases++;
        restart(0.3, 10.0, 5.0, 14.2);
        write_register(CONTROL, 8'h01);
        wait_locked(400, waited);
        check(locked, "locked before standby");
        kept_a    = band_a;
        kept_b    = band_b;
        kept_trim = trim;
        kept_difference = difference();
        write_register(CONTROL, 8'h09);
        @(posedge clk);
        #0.3;
        check(state == STANDBY, "standby entered");
        check(!run && clear && !pump_en && bias_en, "lines stopped, sensor clear, pump off");
        drift = 0.2;
        leak  = -0.1;
        repeat (200) begin
            @(posedge clk);
            #0.3;
            check(!run && clear && !pump_en && bias_en, "standby held");
            check(band_a == kept_a && band_b == kept_b && trim == kept_trim,
                  "band and trim kept in standby");
        end
        drift = 0.0;
        check(!locked, "not locked in standby");

        // a stale early-A comparison waits in the sensor
        lead    = 1'b1;
        outside = 1'b1;
        crossings = 0;
        steps = 0;
        watch_steps = 1'b1;
        write_register(CONTROL, 8'h01);
        run_cycle = -1;
        lock_cycle = -1;
        for (int i = 0; i < 20; i++) begin
            @(posedge clk);
            #0.3;
            if (run_cycle < 0 && run)
                run_cycle = cycle;
            if (lock_cycle < 0 && locked)
                lock_cycle = cycle;
            if (run_cycle >= 0 && cycle - run_cycle < 3)
                check(preset && clear && !pump_en && state == WAKE,
                      "preset, clear and pump off for three cycles after run rises");
            if (run_cycle >= 0 && cycle - run_cycle == 3)
                check(!preset && !clear && pump_en && state == TRACK,
                      "tracking three cycles after run rises");
            if (run_cycle < 0)
                check(clear && !pump_en, "sensor clear until the wake");
        end
        check(run_cycle >= 0, "run rises on wake");
        wait_locked(200, waited);
        if (lock_cycle < 0)
            lock_cycle = cycle;
        repeat (20) @(posedge clk);
        watch_steps = 1'b0;
        check(steps == crossings && steps > 0,
              $sformatf("%0d band steps for %0d crossings in the relock", steps, crossings));
        $display("relock after the wake: %0d cycles from run, %0d band steps", lock_cycle - run_cycle,
                 difference() - kept_difference);
        check(locked, "relocks after the wake");
        check(lock_cycle - run_cycle < 40, "relock within 40 cycles");
    endtask

    // Wake six bands from the lock point. With VC at its rail one band step
    // leaves the skew outside the window, so the later steps come from the
    // end of the blanking wait for outside.
    task automatic far_wake();
        int waited;
        int wake_cycle;
        int lock_cycle;

        cases++;
        restart(0.3, 15.0, 5.0, 3.0);
        write_register(CONTROL, 8'h01);
        wait_locked(400, waited);
        check(locked, "locked before the band write");
        write_register(CONTROL, 8'h09);
        write_register(BAND, 8'h17);
        repeat (12) @(posedge clk);
        #0.3;
        check(difference() == 6, $sformatf("band write walked to D = %0d, not 6", difference()));
        steps = 0;
        watch_steps = 1'b1;
        write_register(CONTROL, 8'h01);
        wake_cycle = cycle;
        wait_for(TRACK, 20, waited);
        wait_locked(400, waited);
        lock_cycle = locked ? cycle : -1;
        repeat (100) @(posedge clk);
        #0.3;
        watch_steps = 1'b0;
        $display("wake at D = 6: %0d band steps to D = %0d, lock %0d cycles after the wake",
                 steps, difference(), lock_cycle < 0 ? -1 : lock_cycle - wake_cycle);
        check(lock_cycle >= 0 && locked, "relocks after a wake six bands off");
        check(difference() == 2, $sformatf("tracking ends at D = %0d, not 2", difference()));
        check(!vc_high && !vc_low, "VC inside its limits after the relock");
    endtask

    // Standby in the middle of the counts drops the calibration and keeps
    // the balance. The wake only tracks, and a calibration asked for again
    // starts from the preset and the band search.
    task automatic standby_in_calibration();
        int waited;
        int start_difference;
        int cal_cycles;
        logic [5:0] kept;
        logic [7:0] control;
        logic preset_seen;

        cases++;
        restart(0.15, 10.0, 5.0, 27.3);
        pump_offset = 3.0;
        write_register(CONTROL, 8'h11);
        wait_for(CAL, 2000, waited);
        start_difference = difference();
        waited = 0;
        while (trim == 4'd4 && waited < 5000) begin
            @(posedge clk);
            #0.3;
            waited++;
        end
        check(trim != 4'd4, "first rescale before the standby");
        kept = balance;
        check($signed(kept) == expected_balance(3.0), "balance set before the standby");
        repeat (30) @(posedge clk);
        write_register(CONTROL, 8'h19);
        repeat (10) @(posedge clk);
        #0.3;
        check(state == STANDBY && !cal && !cal_done, "calibration stopped by the standby");
        check(trim == 4'd4, "trim from before the calibration restored");
        check(balance == kept, "balance reached kept");
        check(difference() == start_difference, "band from before the calibration restored");
        read_register(CONTROL, control);
        check(!control[5], "no calibration pending in standby");
        write_register(CONTROL, 8'h11);
        calibration_cycles(300, 1'b1, cal_cycles);
        check(cal_cycles == 0 && locked, "the wake tracks and locks with no calibration");

        // asked again, from a lock point moved three bands up
        write_register(BAND, {1'b0, 3'(binary(band_b) - 2), 1'b0, 3'(binary(band_a) + 1)});
        repeat (20) @(posedge clk);
        write_register(CONTROL, 8'h31);
        preset_seen = 1'b0;
        waited = 0;
        while (state != CAL && waited < 2000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if (state == SEARCH && preset && !pump_en && vc == 0.0)
                preset_seen = 1'b1;
        end
        check(preset_seen, "a requested calibration starts from the preset and the band search");
        // the search ends on the first D past the sign change, so from above
        check(difference() == start_difference - 1, $sformatf("band search ends at D = %0d, not %0d",
                                                               difference(), start_difference - 1));
        wait_calibration(waited);
        check(cal_done && !cal_fail && trim == 4'd12, $sformatf("calibration ends with trim %0d",
                                                                  trim));
    endtask

    // a calibration asked for after a power-up without one starts from the
    // preset and the band search, as one after a calibration does
    task automatic request_after_tracking();
        int waited;
        logic preset_seen;

        cases++;
        restart(0.3, 10.0, 5.0, 27.3);
        write_register(CONTROL, 8'h01);
        wait_for(TRACK, 2000, waited);
        wait_locked(2000, waited);
        check(locked, "locks with no calibration");
        repeat (100) @(posedge clk);
        write_register(CONTROL, 8'h21);
        preset_seen = 1'b0;
        waited = 0;
        while (state != CAL && waited < 2000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if (state == SEARCH && preset && !pump_en)
                preset_seen = 1'b1;
        end
        check(state == CAL, "the requested calibration starts");
        check(preset_seen, "a calibration asked for after a power-up without one searches first");
        wait_calibration(waited);
        check(cal_done && !cal_fail, "the requested calibration succeeds");
    endtask

    // Standby during the balance search waits for its end, and written with
    // calibrate at power-up waits for the calibration's balance search.
    task automatic standby_while_balancing(input logic at_power_up);
        int waited;
        int phase_seen;
        logic [7:0] control;

        cases++;
        restart(0.3, 10.0, 5.0, 7.3);
        pump_offset = -6.0;
        if (at_power_up) begin
            write_register(CONTROL, 8'h19);
        end else begin
            write_register(CONTROL, 8'h11);
            wait_for(CAL, 2000, waited);
            repeat (100) @(posedge clk);
            write_register(CONTROL, 8'h19);
        end
        phase_seen = 0;
        waited = 0;
        while (state != STANDBY && waited < 20000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if (state == CAL && dut.cal_balancing)
                phase_seen = 1;
        end
        $display("standby %0s: entered after %0d cycles, balance %0d (expected %0d)",
                 at_power_up ? "with calibrate at power-up" : "in the balance search", waited,
                 $signed(balance), expected_balance(-6.0));
        check(state == STANDBY, "standby entered");
        check(phase_seen == 1, "the balance search ran before the standby");
        check($signed(balance) == expected_balance(-6.0), "balance search ended before the standby");
        check(trim == 4'd4 && !cal_done, "trim 4 kept and no gain measured");
        read_register(CONTROL, control);
        check(!control[5], "no calibration pending in standby");
        write_register(CONTROL, 8'h11);
        calibration_cycles(300, 1'b0, waited);
        check(waited == 0 && locked, "the wake tracks and locks with no calibration");
    endtask

    // a wake with calibration enabled and no balance runs the search alone
    task automatic wake_balance_only();
        int waited;
        int moves;
        logic [2:0] kept_a;
        logic [2:0] kept_b;

        cases++;
        restart(0.3, 10.0, 5.0, 7.3);
        pump_offset = 6.0;
        write_register(CONTROL, 8'h09);
        wait_for(STANDBY, 2000, waited);
        check(state == STANDBY && balance == 6'd0, "standby at power-up with no balance");
        kept_a = band_a;
        kept_b = band_b;
        write_register(CONTROL, 8'h11);
        wait_for(CAL, 50, waited);
        check(state == CAL, "the wake runs the balance search");
        moves = 0;
        waited = 0;
        while (state == CAL && waited < 20000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if (band_a != kept_a || band_b != kept_b)
                moves++;
        end
        $display("wake balance search: balance %0d (expected %0d), %0d cycles", $signed(balance),
                 expected_balance(6.0), waited);
        check(moves == 0, "no band step in the balance search");
        check($signed(balance) == expected_balance(6.0), "balance set after the wake");
        check(!cal_done && !cal_fail && trim == 4'd4, "no gain measured");
        wait_locked(400, waited);
        check(locked && state == TRACK, "tracks and locks after the balance search");
    endtask

    // first code from 0 at which the settled skew, CODE_PS b - offset, has
    // changed sign, lead being high for a skew above zero
    function automatic int expected_balance(input real offset);
        int code;
        code = 0;
        if (CODE_PS * code - offset > 0.0) begin
            while (CODE_PS * code - offset > 0.0)
                code--;
        end else begin
            while (CODE_PS * code - offset <= 0.0)
                code++;
        end
        return code;
    endfunction

    // cycles spent calibrating, or searching for a calibration, over a span
    task automatic calibration_cycles(input int span, input logic with_search, output int cycles);
        cycles = 0;
        repeat (span) begin
            @(posedge clk);
            #0.3;
            if (state == CAL || (with_search && state == SEARCH))
                cycles++;
        end
    endtask

    task automatic wait_calibration(output int waited);
        waited = 0;
        while (!cal_done && waited < 60000) begin
            @(posedge clk);
            #0.3;
            waited++;
        end
    endtask

    // balance search on a pump offset of either sign
    task automatic balance_search(input real offset);
        int waited;
        int cal_cycles;
        int held;
        logic [7:0] data;
        real trimmed;

        cases++;
        restart(0.3, 10.0, 5.0, 7.3);
        pump_offset = offset;
        write_register(CONTROL, 8'h11);
        wait_for(CAL, 2000, waited);
        check(state == CAL, "calibration starts after the band search");
        if (offset > window || offset < -window)
            check(!locked, "calibration starts without lock where the offset is outside the window");
        cal_cycles = 0;
        held = 1;
        waited = 0;
        while (!cal_done && waited < 60000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if (state == CAL) begin
                cal_cycles++;
                if (!cal)
                    held = 0;
            end
        end
        trimmed = gain * (4 + trim) / 8.0;
        read_register(BALANCE, data);
        $display("balance search from %0.1f ps of pump offset: balance %0d (expected %0d), trim %0d, K %0.3f, cal_fail %0d, %0d cycles",
                 offset, $signed(balance), expected_balance(offset), trim, trimmed, cal_fail, waited);
        check(cal_done && !cal_fail, "calibration with a balance succeeds");
        check(held == 1 && cal_cycles > 0, "cal held high through the whole calibration");
        check($signed(balance) == expected_balance(offset),
              $sformatf("balance %0d, not %0d", $signed(balance), expected_balance(offset)));
        check(data == {{2{balance[5]}}, balance}, "balance register reads the code");
        check(trimmed >= 0.25 && trimmed <= 0.35, $sformatf("trimmed K %0.3f outside 0.25 to 0.35", trimmed));
        wait_locked(2000, waited);
        check(locked, "locks after the balance is set");
        check(skew() < CODE_PS && skew() > -CODE_PS, $sformatf("settled skew %0.2f ps within one code", skew()));
    endtask

    // an offset beyond the balance range ends in cal_fail with the default codes
    task automatic balance_at_end(input real offset);
        int waited;
        int end_code;
        int reached;

        cases++;
        restart(0.3, 10.0, 5.0, 7.3);
        pump_offset = offset;
        end_code = offset > 0.0 ? 31 : -32;
        write_register(CONTROL, 8'h11);
        wait_for(CAL, 2000, waited);
        reached = 0;
        waited = 0;
        while (!cal_done && waited < 60000) begin
            @(posedge clk);
            #0.3;
            waited++;
            if ($signed(balance) == end_code)
                reached = 1;
        end
        $display("balance search from %0.1f ps of pump offset: cal_fail %0d, balance %0d, trim %0d, %0d cycles",
                 offset, cal_fail, $signed(balance), trim, waited);
        check(reached == 1, $sformatf("balance reached its end %0d", end_code));
        check(cal_done && cal_fail, "balance at its end flags cal_fail");
        expect_register(STATUS, {TRACK, 1'b0, 1'b1, 1'b1, locked}, "status after a balance at its end");
        check($signed(balance) == end_code && trim == 4'd4, "balance kept at its end and trim 4");
        repeat (2) @(posedge clk);
        #0.3;
        check(!cal && state == TRACK, "tracking after the failure");
    endtask

    // balance kept in standby, and a write during a calibration ignored
    task automatic balance_retention();
        int waited;
        logic [5:0] kept;

        cases++;
        restart(0.3, 10.0, 5.0, 7.3);
        pump_offset = -3.0;
        write_register(CONTROL, 8'h11);
        wait_for(CAL, 2000, waited);
        write_register(BALANCE, 8'h0a);
        check(balance != 5'd10, "balance write ignored while a calibration runs");
        wait_calibration(waited);
        check(cal_done && !cal_fail && $signed(balance) == expected_balance(-3.0),
              $sformatf("calibration sets balance %0d", $signed(balance)));
        kept = balance;
        write_register(CONTROL, 8'h19);
        drift = 0.2;
        repeat (200) begin
            @(posedge clk);
            #0.3;
            check(balance == kept, "balance kept in standby");
        end
        drift = 0.0;
        expect_register(BALANCE, {{2{kept[5]}}, kept}, "balance in standby");
        write_register(CONTROL, 8'h11);
        wait_locked(400, waited);
        check(locked && balance == kept, "relocks after the wake with the balance kept");
    endtask

    // hold mode and a loss of lock
    task automatic hold_and_loss();
        int waited;
        logic [7:0] count;

        cases++;
        restart(0.3, 10.0, 5.0, 8.1);
        write_register(CONTROL, 8'h05);
        wait_for(HOLD, 400, waited);
        check(state == HOLD && locked && !pump_en, "pump off in hold after lock");
        offset = offset + 12.0;
        wait_for(TRACK, 50, waited);
        check(state == TRACK && !locked && pump_en, "loss of lock turns the pump on");
        read_register(LOSSES, count);
        check(count == 8'd1, "loss counted");
        wait_for(HOLD, 100, waited);
        check(state == HOLD && !pump_en, "back to hold after relock");
    endtask

    // a band write taken just before the calibration starts, to the same D
    // on other bands, is walked in full, and the calibration marks and
    // returns to the written bands
    task automatic band_write_before_calibration();
        int waited;
        int written;
        logic [2:0] band_a_written;
        logic [2:0] band_b_written;

        cases++;
        restart(0.3, 10.0, 5.0, 27.3);
        write_register(CONTROL, 8'h11);
        wait_for(TRACK, 2000, waited);
        while (dut.u_sequencer.timer != 5'd13 && state == TRACK) begin
            @(posedge clk);
            #0.3;
        end
        band_a_written = 3'(binary(band_a) - 1);
        band_b_written = 3'(binary(band_b) - 1);
        written = difference();
        write_register(BAND, {1'b0, band_b_written, 1'b0, band_a_written});
        wait_for(CAL, 100, waited);
        check(state == CAL, "calibration starts after the band write");
        check(difference() == written, $sformatf("calibration starts at D = %0d, not %0d",
                                                 difference(), written));
        wait_calibration(waited);
        check(cal_done && !cal_fail, "calibration after the band write succeeds");
        repeat (2) @(posedge clk);
        #0.3;
        check(binary(band_a) == band_a_written && binary(band_b) == band_b_written,
              $sformatf("calibration ends on bands %0d and %0d, not %0d and %0d", binary(band_a),
                        binary(band_b), band_a_written, band_b_written));
    endtask

    // clearing enable drops a calibration that has not started, so a
    // power-up without calibrate runs none
    task automatic disable_while_pending();
        int waited;
        int cal_cycles;
        logic [7:0] control;

        cases++;
        restart(0.3, 10.0, 5.0, 27.3);
        write_register(CONTROL, 8'h11);
        wait_for(SEARCH, 100, waited);
        write_register(CONTROL, 8'h00);
        repeat (10) @(posedge clk);
        read_register(CONTROL, control);
        check(!control[5], "no calibration pending with enable clear");
        write_register(CONTROL, 8'h01);
        calibration_cycles(600, 1'b0, cal_cycles);
        check(cal_cycles == 0 && locked, "a power-up without calibrate runs none");
    endtask

    // calibrate written with the standby clear is kept through the wake
    task automatic wake_and_calibrate();
        int waited;
        logic [7:0] control;

        cases++;
        restart(0.3, 10.0, 5.0, 7.3);
        pump_offset = 3.0;
        write_register(CONTROL, 8'h11);
        wait_calibration(waited);
        check(cal_done && !cal_fail, "first calibration succeeds");
        wait_locked(400, waited);
        write_register(CONTROL, 8'h19);
        wait_for(STANDBY, 100, waited);
        check(state == STANDBY, "standby entered");
        repeat (20) @(posedge clk);
        write_register(CONTROL, 8'h31);
        read_register(CONTROL, control);
        check(control[5], "calibration pending after the wake write");
        wait_for(CAL, 400, waited);
        check(state == CAL, "calibration asked for with the wake runs");
        wait_calibration(waited);
        check(cal_done && !cal_fail, "calibration after the wake succeeds");
    endtask

    // a tracking step taken on the cycle that starts the calibration is
    // part of the bands the calibration marks and returns to
    task automatic track_step_at_calibration_start();
        int waited;
        int start_difference;

        cases++;
        restart(0.3, 10.0, 5.0, 27.3);
        write_register(CONTROL, 8'h11);
        wait_for(TRACK, 2000, waited);
        while (dut.u_sequencer.timer != 5'd12 && state == TRACK) begin
            @(posedge clk);
            #0.3;
        end
        // VC past its high limit, synchronised as the calibration starts
        vc = 60.0;
        wait_for(CAL, 100, waited);
        check(state == CAL, "calibration starts after the tracking step");
        start_difference = difference();
        wait_calibration(waited);
        check(cal_done && !cal_fail, "calibration after the tracking step succeeds");
        repeat (2) @(posedge clk);
        #0.3;
        check(difference() == start_difference, $sformatf("calibration ends at D = %0d, not %0d",
                                                          difference(), start_difference));
    endtask

    initial begin
        gain      = 0.3;
        band_step = 10.0;
        window    = 5.0;
        offset    = 0.0;
        drift     = 0.0;
        leak      = 0.0;
        pump_offset = 0.0;
        vc        = 0.0;
        crossings = 0;
        steps     = 0;
        arms      = 0;

        registers();
        cold_start(37.0, 1'b0);
        cold_start(-23.0, 1'b1);
        crossing_steps(1'b0, 0.3, 12.0, 5.0);
        crossing_steps(1'b1, 0.3, 12.0, 5.0);
        foreach_calibration();
        calibrate(0.1, 10.0, 5.0, 27.3, 1'b0);
        calibrate(0.03, 10.0, 5.0, 27.3, 1'b0);

        // D of 5 leaves room for two bands either way, 6 and 7 on one side
        calibrate(0.3, 10.0, 5.0, 47.3, 1'b1);
        calibrate(0.3, 10.0, 5.0, -57.3, 1'b1);
        calibrate(0.3, 10.0, 5.0, 57.3, 1'b1);
        calibrate(0.15, 8.0, 4.0, 53.3, 1'b1);

        // four bands of 15 ps need more VC than the stand-in's rail gives
        calibrate(0.15, 15.0, 4.0, 97.3, 1'b0);
        calibrate(0.5, 8.0, 8.0, -52.3, 1'b1);

        // two-band steps of 4 ps and 16 ps either side of D = 5, the longer
        // below with four bands of room and above without, then the short
        // steps outside narrower windows at ratios of 4 and 3.2
        calibrate_unequal(0.3, 8.0, 2.0, 5.0, 37.3, 5, 1'b1);
        calibrate_unequal(0.3, 8.0, 2.0, 5.0, 27.3, 3, 1'b0);
        calibrate_unequal(0.3, 8.0, 2.0, 2.5, 27.3, 3, 1'b0);
        calibrate_unequal(0.3, 8.0, 2.5, 3.0, 27.3, 3, 1'b0);

        standby_wake();
        far_wake();
        standby_in_calibration();
        standby_while_balancing(1'b0);
        standby_while_balancing(1'b1);
        wake_balance_only();
        request_after_tracking();
        band_write_before_calibration();
        disable_while_pending();
        wake_and_calibrate();
        track_step_at_calibration_start();
        hold_and_loss();
        balance_search(5.0);
        balance_search(-5.0);
        balance_search(8.0);
        balance_search(-20.0);
        balance_at_end(25.0);
        balance_at_end(-25.0);
        balance_retention();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

    // The two band steps from D = first step short instead of wide. The
    // first two groups' counts show the ratio, so the groups turn one-sided
    // towards the wide steps where four bands of room allow it, and there
    // read K as with equal steps. Without that room the pairs stay and
    // their sum is scaled for the ratio. A short step inside the window
    // ends its count at the blind count, which the scaling cannot mend, so
    // that case is held to 0.25 to 0.35 alone.
    task automatic calibrate_unequal(input real loop_gain, input real wide, input real short_step,
                                     input real width, input real start_offset, input int first,
                                     input logic turns);
        narrow_from        = first;
        narrow_step        = short_step;
        one_sided_expected = turns;
        calibrate(loop_gain, wide, width, start_offset, 1'b1);
        if (turns || 2.0 * short_step > width)
            check(trim == 4'd4, $sformatf("unequal band steps trim to %0d, not 4", trim));
        narrow_from        = 8;
        one_sided_expected = 1'b0;
    endtask

    task automatic foreach_calibration();
        real gains[3];
        real bands[2];
        real windows[2];
        gains   = '{0.15, 0.3, 0.5};
        bands   = '{8.0, 15.0};
        windows = '{4.0, 8.0};
        foreach (gains[i])
            foreach (bands[j])
                foreach (windows[k])
                    calibrate(gains[i], bands[j], windows[k], 27.3, 1'b1);
    endtask

endmodule
