`timescale 1ps/1fs

module logic_tb;

  `include "loop_rig.svh"

  localparam real CASE_LIMIT_PS = 150.0e6;

  string case_name;
  int    case_failures = 0;

  // D = band A - band B as the calibration starts
  int cal_start_d = 99;
  int cal_rises = 0;

  // balance that the search reached, as the gain counts start
  logic [5:0] searched_balance = 6'd0;
  always @(posedge clk_logic)
    if (logic_top.u_trim_cal.phase == 4 && logic_top.u_trim_cal.count == 0) searched_balance = logic_balance;

  // each count of the calibration, with +trace_counts
  bit trace_counts = $test$plusargs("trace_counts");
  always @(posedge clk_logic)
    if (trace_counts && logic_top.u_trim_cal.phase == 5 && logic_top.u_trim_cal.count_stop)
      $display("count %0d leg %0d group %0d up %0d D %0d skew %0.2f", logic_top.u_trim_cal.count,
               logic_top.u_trim_cal.leg, logic_top.u_trim_cal.group, logic_top.u_trim_cal.step_direction,
               gray_to_binary(logic_band_a) - gray_to_binary(logic_band_b), skew_ps);
  always @(posedge logic_cal) begin
    cal_start_d = gray_to_binary(logic_band_a) - gray_to_binary(logic_band_b);
    cal_rises++;
  end

  task automatic check(bit condition, string what);
    if (!condition) begin
      case_failures++;
      $display("check failed in %s: %s", case_name, what);
    end
  endtask

  task automatic read_byte(logic [3:0] address, output logic [7:0] value);
    bus_read_byte(address, value);
  endtask

  function automatic logic in_range(real value, real low, real high);
    return value >= low && value <= high;
  endfunction

  // largest |skew| over the next pairs
  task automatic worst_skew(int count, output real worst);
    worst = 0.0;
    repeat (count) begin
      @(dut.sense.compared);
      if (skew_ps > worst) worst = skew_ps;
      if (-skew_ps > worst) worst = -skew_ps;
    end
  endtask

  task automatic start_locked(logic [7:0] control, logic with_cal, real limit_ns);
    real lock_ps;
    cold_start(control);
    wait_lock(limit_ns, with_cal, lock_ps);
    check(lock_ps >= 0.0, $sformatf("lock%s within %0.0f ns", with_cal ? " and calibration" : "", limit_ns));
    if (lock_ps >= 0.0) $display("lock_ns = %0.1f", lock_ps / 1000.0);
  endtask

  task automatic check_settled();
    real worst;
    worst_skew(40, worst);
    $display("settled_skew_ps = %0.3f", worst);
    check(worst <= 8.0, $sformatf("settled |skew| %0.2f ps within 8 ps", worst));
  endtask

  // cold start with calibration, also run by every calibration case
  task automatic run_cold();
    real untrimmed, trimmed;
    logic [7:0] value;
    set_temps(25.0, 25.0);
    start_locked(8'h11, 1'b1, 40000.0);
    repeat (20) @(posedge clk_logic);
    untrimmed = loop_gain(4'd4);
    trimmed = loop_gain(logic_trim);
    read_byte(4'h7, value);
    $display("band_a = %0d", gray_to_binary(logic_band_a));
    $display("band_b = %0d", gray_to_binary(logic_band_b));
    $display("cal_start_d = %0d", cal_start_d);
    $display("trim = %0d", logic_trim);
    $display("balance = %0d", $signed(logic_balance));
    $display("cal_count = %0d", value);
    $display("k_untrimmed = %0.4f", untrimmed);
    $display("k_trimmed = %0.4f", trimmed);
    check(!cal_fail, "cal_fail stays low");
    check(in_range(trimmed, 0.25, 0.35), $sformatf("trimmed K %0.6f inside 0.25 to 0.35", trimmed));
    check_settled();
  endtask

  // calibration that cannot reach the target
  task automatic run_cal_fail();
    logic [7:0] status;
    set_temps(25.0, 25.0);
    start_locked(8'h11, 1'b1, 60000.0);
    read_byte(4'h1, status);
    $display("k_untrimmed = %0.4f", loop_gain(4'd4));
    $display("cal_fail_flagged = %0d", cal_fail);
    check(cal_fail === 1'b1, "cal_fail set");
    check(status[1] === 1'b1, "status bit cal_fail set");
    check(logic_trim == 4'd4, $sformatf("default trim 4 kept (trim %0d)", logic_trim));
    $display("balance = %0d", $signed(logic_balance));
    check(logic_balance == searched_balance, $sformatf("balance %0d of the search kept", $signed(searched_balance)));
    check_settled();
  endtask

  // balance code that nulls this die's pump offset, from the model's pulse overlap
  function automatic real balance_null();
    real overlap, step;
    overlap = dut.sense.reset_ps;
    step = at(PUMP_BALANCE, dut.temp_core);
    return ((1.0 + die_pump_ps / overlap) / dut.pump.mismatch - 1.0) / step;
  endfunction

  // wait for the calibration that is running or about to start to end
  task automatic wait_calibration(real limit_ns, output bit ended);
    real deadline;
    deadline = $realtime + limit_ns * 1000.0;
    ended = 1'b0;
    wait (logic_cal === 1'b1 || $realtime > deadline);
    while (logic_cal === 1'b1 && $realtime <= deadline) @(posedge clk_logic);
    ended = logic_cal === 1'b0 && $realtime <= deadline;
  endtask

  // calibration on this die's offsets, read from the registers
  task automatic check_calibration(string when);
    logic [7:0] status, trim_read, balance_read, count;
    real trimmed, trimmed_dn, expected;
    int code;
    read_byte(4'h1, status);
    read_byte(4'h3, trim_read);
    read_byte(4'h8, balance_read);
    read_byte(4'h7, count);
    code = $signed(balance_read);
    trimmed = loop_gain(trim_read[3:0]);
    trimmed_dn = trimmed * dut.pump.mismatch * (1.0 + at(PUMP_BALANCE, dut.temp_core) * code);
    expected = balance_null();
    $display("%s_balance = %0d", when, code);
    $display("%s_balance_null = %0.2f", when, expected);
    $display("%s_cal_start_d = %0d", when, cal_start_d);
    $display("%s_trim = %0d", when, trim_read[3:0]);
    $display("%s_cal_count = %0d", when, count);
    $display("%s_k_trimmed = %0.4f", when, trimmed);
    $display("%s_k_trimmed_dn = %0.4f", when, trimmed_dn);
    $display("%s_k_trimmed_mean = %0.4f", when, (trimmed + trimmed_dn) / 2.0);
    check(status[2] === 1'b1 && status[1] === 1'b0, $sformatf("%s: calibration done without cal_fail (status 0x%02x)", when, status));
    check(balance_read == {{2{logic_balance[5]}}, logic_balance}, $sformatf("%s: balance register 0x%02x drives the pins", when, balance_read));
    check(code - expected <= 1.0 && expected - code <= 1.0,
          $sformatf("%s: balance %0d within one code of the null %0.2f", when, code, expected));
    // the balance scales DN alone, and the counts alternate their sign, so
    // the trim sets the mean of the two branches' gains
    check(in_range((trimmed + trimmed_dn) / 2.0, 0.25, 0.35),
          $sformatf("%s: trimmed K %0.4f (UP %0.4f, DN %0.4f) inside 0.25 to 0.35", when,
                    (trimmed + trimmed_dn) / 2.0, trimmed, trimmed_dn));
  endtask

  // VCA's move for one band step of D at the present point
  function automatic real band_vc();
    real step;
    step = (at(LINE_C0 + 7, 25.0) - at(LINE_C0, 25.0)) / 7.0;
    return step / (dut.line_a_model.gain_at(dut.vca) + dut.line_b_model.gain_at(dut.vcb) / dut.pump.cap_ratio);
  endfunction

  // VCA's distance from one limit of its window as the die's monitor sees it
  function automatic real edge_margin(bit to_high);
    return to_high ? dut.vc_hi_ref + dut.monitor.high_offset - vca : vca - dut.vc_lo_ref + dut.monitor.low_offset;
  endfunction

  // Walk D in hold mode until VCA is within one band of one limit of its
  // window, so that the loop locks there, as in the model's ramp case.
  task automatic walk_to_edge(bit to_high);
    logic [7:0] value;
    logic [3:0] state;
    logic is_locked, is_cal_done;
    int band_a_now, band_b_now, target_a, target_b;
    real margin, deadline;
    bus_write_byte(4'h0, 8'h05);
    repeat (12) begin
      deadline = $realtime + 20.0e6;
      do begin
        repeat (4) @(posedge clk_logic);
        read_status(is_locked, is_cal_done, state);
      end while (!(is_locked && state == 4'd5) && $realtime < deadline);
      check(is_locked && state == 4'd5, "hold reached during the walk to the edge");
      margin = edge_margin(to_high);
      if (margin <= band_vc()) break;
      bus_read_byte(4'h2, value);
      band_a_now = value[2:0];
      band_b_now = value[6:4];
      target_a = band_a_now;
      target_b = band_b_now;
      if (!to_high) begin
        if ((band_a_now + band_b_now >= 8 || band_b_now == 7) && band_a_now != 0) target_a--;
        else if (band_b_now != 7) target_b++;
      end else begin
        if ((band_a_now + band_b_now <= 8 || band_b_now == 0) && band_a_now != 7) target_a++;
        else if (band_b_now != 0) target_b--;
      end
      bus_write_byte(4'h2, {1'b0, target_b[2:0], 1'b0, target_a[2:0]});
      repeat (40) @(posedge clk_logic);
    end
    $display("edge_vca_margin_mv = %0.1f", edge_margin(to_high) * 1000.0);
    $display("edge_band_mv = %0.1f", band_vc() * 1000.0);
    $display("edge_vca_from_vmid_mv = %0.1f", (vca - dut.vmid) * 1000.0);
    $display("edge_d = %0d", gray_to_binary(logic_band_a) - gray_to_binary(logic_band_b));
    check(edge_margin(to_high) <= band_vc(), "lock point within one band of the VC window's limit");
    bus_write_byte(4'h0, 8'h11);
  endtask

  // relock within 40 ns of the wake, watched for 400 ns
  task automatic check_relock(real wake_ps);
    #400000;
    $display("relock_ns = %0.2f", relock_at_ps < 0.0 ? 1.0e6 : (relock_at_ps - wake_ps) / 1000.0);
    check(relock_at_ps >= 0.0 && relock_at_ps - wake_ps <= 40000.0, "relock within 40 ns of the wake");
  endtask

  // standby with every temperature 30 C up, then the wake and its relock
  task automatic standby_relock(real start_temp);
    real wake_ps, rise;
    bus_write_byte(4'h0, 8'h19);
    repeat (8) @(posedge clk_logic);
    rise = 0.0;
    repeat (2000) begin
      #10000;
      rise += 30.0 / 2000.0;
      set_temps(start_temp + rise, start_temp + rise);
    end
    bus_write_byte(4'h0, 8'h11);
    wake_ps = $realtime;
    start_relock_watch();
    check_relock(wake_ps);
    check_settled();
  endtask

  // A die with offsets: the cold start sets the balance and the trim. With
  // an edge the loop is then walked to a lock point within one band of one
  // limit of the VC window, a calibration is requested through the register,
  // the balance is cleared, and the calibration must find both again. Both
  // end with a standby relock.
  task automatic run_die(bit at_edge, bit to_high);
    real lock_ps;
    bit ended;
    set_temps(25.0, 25.0);
    cold_start(8'h11);
    wait_calibration(60000.0, ended);
    check(ended, "the cold start's calibration ends within 60 us");
    wait_lock(20000.0, 1'b1, lock_ps);
    check(lock_ps >= 0.0, "lock after the calibration");
    check_calibration("cold");
    check_settled();
    if (at_edge) begin
      // The balance is cleared once the band search has stopped the pump,
      // since at the edge the settled point without it can lie past the
      // pump's compliance.
      walk_to_edge(to_high);
      bus_write_byte(4'h0, 8'h31);
      wait (logic_top.state == 4'd3);
      bus_write_byte(4'h8, 8'h00);
      repeat (4) @(posedge clk_logic);
      check(logic_balance == 6'd0, "balance cleared through its register");
      wait_calibration(60000.0, ended);
      check(ended, "the requested calibration ends within 60 us");
      wait_lock(20000.0, 1'b1, lock_ps);
      check(lock_ps >= 0.0, "lock after the requested calibration");
      check_calibration("edge");
      check_settled();
    end
    standby_relock(25.0);
  endtask

  // A pump offset beyond the balance range ends in cal_fail with the
  // default trim and the balance at the end code that the search reached.
  task automatic run_balance_fail();
    logic [7:0] status, trim_read, balance_read;
    int end_code;
    bit ended;
    set_temps(25.0, 25.0);
    cold_start(8'h11);
    wait_calibration(60000.0, ended);
    check(ended, "the calibration ends within 60 us");
    repeat (20) @(posedge clk_logic);
    read_byte(4'h1, status);
    read_byte(4'h3, trim_read);
    read_byte(4'h8, balance_read);
    $display("balance_null = %0.2f", balance_null());
    $display("cal_fail_flagged = %0d", status[1]);
    $display("trim = %0d", trim_read);
    $display("balance = %0d", $signed(balance_read));
    end_code = balance_null() > 0.0 ? 31 : -32;
    check(status[1] === 1'b1 && status[2] === 1'b1, $sformatf("status shows cal_fail and done (0x%02x)", status));
    check(trim_read == 8'h04 && logic_trim == 4'd4, "default trim 4 kept");
    check($signed(balance_read) == end_code && $signed(logic_balance) == end_code,
          $sformatf("balance kept at its end code %0d (%0d)", end_code, $signed(balance_read)));
  endtask

  // trim_cal's phase by name, as the standby cases give it
  function automatic int phase_code(string name);
    if (name == "bal_settle") return 1;
    if (name == "bal_sample") return 2;
    if (name == "bal_decide") return 3;
    if (name == "leg_step") return 4;
    if (name == "leg_count") return 5;
    if (name == "leg_settle") return 6;
    return -1;
  endfunction

  // Standby asked for during a calibration, or written with calibrate at
  // power-up. A request during the balance search waits for its end, and
  // one after it keeps the balance reached and drops the calibration. The
  // wake must relock within 40 ns and start no calibration.
  task automatic run_standby_in_cal();
    string phase_name;
    int wanted;
    logic [7:0] value;
    logic [5:0] requested_balance;
    logic known_at_entry;
    real asked_ps, entered_ps, wake_ps, deadline;
    int rises;
    if (!$value$plusargs("standby_at=%s", phase_name)) $fatal(1, "no phase given (+standby_at=NAME)");
    wanted = phase_code(phase_name);
    if (phase_name != "power_up" && wanted < 0) $fatal(1, "unknown phase %s", phase_name);
    set_temps(25.0, 25.0);
    if (phase_name == "power_up") begin
      cold_start(8'h19);
      asked_ps = $realtime;
    end else begin
      cold_start(8'h11);
      deadline = $realtime + 60.0e6;
      wait (int'(logic_top.u_trim_cal.phase) == wanted || $realtime > deadline);
      check(int'(logic_top.u_trim_cal.phase) == wanted, $sformatf("phase %s reached", phase_name));
      asked_ps = $realtime;
      bus_write_byte(4'h0, 8'h19);
    end
    requested_balance = logic_balance;
    deadline = $realtime + 60.0e6;
    wait (logic_top.state == 4'd7 || $realtime > deadline);
    entered_ps = $realtime;
    known_at_entry = logic_top.balance_known;
    check(logic_top.state == 4'd7, "standby entered");
    $display("standby_wait_ns = %0.1f", (entered_ps - asked_ps) / 1000.0);
    $display("standby_balance = %0d", $signed(logic_balance));
    $display("standby_balance_null = %0.2f", balance_null());
    $display("standby_trim = %0d", logic_trim);
    check(known_at_entry, "the balance search ended before standby");
    if (wanted >= 4)
      check(logic_balance == requested_balance, "balance reached before the request kept");
    check(balance_null() - $signed(logic_balance) <= 1.0 && $signed(logic_balance) - balance_null() <= 1.0,
          $sformatf("balance %0d within one code of the null %0.2f", $signed(logic_balance), balance_null()));
    check(logic_trim == 4'd4, "trim from before the calibration kept");
    repeat (1000) @(posedge clk_logic);
    read_byte(4'h0, value);
    check(!value[5], "no calibration pending in standby");
    bus_write_byte(4'h0, 8'h11);
    wake_ps = $realtime;
    start_relock_watch();
    rises = cal_rises;
    check_relock(wake_ps);
    check(cal_rises == rises, "no calibration after the wake");
    check_settled();
  endtask

  // Standby at power-up with no calibration asked for, and a wake with
  // calibration enabled: the balance search runs alone, with no band step.
  task automatic run_wake_balance();
    logic [2:0] kept_a, kept_b;
    logic [7:0] status;
    real wake_ps, deadline;
    int moves;
    bit ended;
    set_temps(25.0, 25.0);
    cold_start(8'h09);
    deadline = $realtime + 20.0e6;
    wait (logic_top.state == 4'd7 || $realtime > deadline);
    check(logic_top.state == 4'd7, "standby entered after the band search");
    check(logic_balance == 6'd0, "no balance before the wake");
    repeat (200) @(posedge clk_logic);
    kept_a = logic_band_a;
    kept_b = logic_band_b;
    bus_write_byte(4'h0, 8'h11);
    wake_ps = $realtime;
    moves = 0;
    fork
      wait_calibration(20000.0, ended);
      forever @(logic_band_a or logic_band_b) if (logic_cal) moves++;
    join_any
    disable fork;
    read_byte(4'h1, status);
    $display("wake_balance = %0d", $signed(logic_balance));
    $display("wake_balance_null = %0.2f", balance_null());
    $display("wake_balance_ns = %0.1f", ($realtime - wake_ps) / 1000.0);
    check(ended, "the balance search ends within 20 us of the wake");
    check(moves == 0 && logic_band_a == kept_a && logic_band_b == kept_b, "no band step in the balance search");
    check(balance_null() - $signed(logic_balance) <= 1.0 && $signed(logic_balance) - balance_null() <= 1.0,
          $sformatf("balance %0d within one code of the null %0.2f", $signed(logic_balance), balance_null()));
    check(status[2:1] == 2'b00 && logic_trim == 4'd4, $sformatf("no gain measured (status 0x%02x, trim %0d)", status, logic_trim));
    start_relock_watch();
    check_relock($realtime);
    check_settled();
  endtask

  // standby with every temperature 30 C up, then wake
  task automatic run_relock();
    logic [2:0] kept_a, kept_b;
    logic [3:0] kept_trim;
    logic quiet;
    real wake_ps, rise;
    set_temps(25.0, 25.0);
    start_locked(8'h11, 1'b1, 40000.0);
    repeat (50) @(posedge clk_logic);
    kept_a = logic_band_a;
    kept_b = logic_band_b;
    kept_trim = logic_trim;
    bus_write_byte(4'h0, 8'h19);
    repeat (8) @(posedge clk_logic);
    quiet = 1'b1;
    rise = 0.0;
    repeat (2000) begin
      #10000;
      rise += 30.0 / 2000.0;
      set_temps(25.0 + rise, 25.0 + rise);
      if (logic_run || logic_pump_en || !logic_clear || logic_band_a != kept_a ||
          logic_band_b != kept_b || logic_trim != kept_trim) quiet = 1'b0;
    end
    check(quiet, "standby keeps run low, the pump off, clear high and the band and trim codes");
    bus_write_byte(4'h0, 8'h11);
    wake_ps = $realtime;
    start_relock_watch();
    check_relock(wake_ps);
    check_settled();
  endtask

  // The detector is left with UP set as the lines stop for standby. The
  // sensor keeps it unless clear is asserted, and the wake must not let it
  // reach the pump.
  task automatic run_stale_up();
    bit kept;
    real wake_ps, worst;
    logic cleared;
    set_temps(25.0, 25.0);
    start_locked(8'h01, 1'b0, 20000.0);
    repeat (50) @(posedge clk_logic);
    fork
      bus_write_byte(4'h0, 8'h09);
      begin
        @(negedge logic_run);
        dut.sense.leave_stale_up(kept);
      end
    join
    repeat (4) @(posedge clk_logic);
    $display("stale_up_set = %0d", kept);
    $display("stale_up_held_in_standby = %0d", dut.sense.a_set);
    cleared = logic_clear;
    #2000000;
    check(cleared && logic_clear, "clear held through standby");
    bus_write_byte(4'h0, 8'h01);
    wake_ps = $realtime;
    start_relock_watch();
    wait (pairs_seen > 0 && dut.sense.last_pair_ps > wake_ps);
    worst_skew(20, worst);
    $display("wake_worst_skew_ps = %0.3f", worst);
    check(worst < 60.0, $sformatf("no mispaired comparison after the wake (largest |skew| %0.1f ps)", worst));
    check_relock(wake_ps);
  endtask

  // temperature ramp, shortened from 50 us
  task automatic run_ramp(logic [7:0] control);
    real ramp_ps, a;
    int steps, switches_before;
    ramp_ps = real_arg("ramp_us", 10.0) * 1.0e6;
    steps = $rtoi(ramp_ps / 5000.0);
    set_temps(0.0, 0.0);
    start_locked(control, 1'b0, 20000.0);
    repeat (50) @(posedge clk_logic);
    switches_before = band_changes;
    peak_skew_ps = 0.0;
    watch_peak = 1'b1;
    for (int i = 1; i <= steps; i++) begin
      #5000;
      a = 100.0 * i / steps;
      set_temps(a, a > 30.0 ? a - 30.0 : 0.0);
    end
    watch_peak = 1'b0;
    $display("ramp_us = %0.1f (shortened from 50 us for the bench)", ramp_ps / 1.0e6);
    $display("ramp_skew_ps = %0.3f", peak_skew_ps);
    $display("ramp_band_switches = %0d", band_changes - switches_before);
    check(peak_skew_ps <= 25.0, $sformatf("peak |skew| %0.2f ps within 25 ps", peak_skew_ps));
    check(band_changes - switches_before >= 1, "at least one band switch");
  endtask

  // in hold mode a supply step on tile B breaks lock and the pump comes back on
  task automatic run_hold_loss();
    logic [7:0] losses;
    logic pump_off_in_hold;
    real loss_deadline;
    set_temps(25.0, 25.0);
    start_locked(8'h05, 1'b0, 20000.0);
    repeat (20) @(posedge clk_logic);
    pump_off_in_hold = !logic_pump_en;
    check(pump_off_in_hold, "pump off in hold after lock");
    vdd_b = abaskew_params::vdd - 0.05;
    loss_deadline = $realtime + 200000.0;
    wait (!locked || $realtime > loss_deadline);
    check(!locked, "lock lost after the supply step");
    wait (logic_pump_en || $realtime > loss_deadline);
    check(logic_pump_en === 1'b1, "pump back on after the loss");
    watch_locked_rise();
    #500000;
    read_byte(4'h6, losses);
    $display("losses = %0d", losses);
    check(losses == 8'd1, $sformatf("one loss counted (register reads %0d)", losses));
    check(locked_rise_ps >= 0.0, "locked again after the loss");
    check(!logic_pump_en, "pump off again in hold");
    check_settled();
  endtask

  // register map, reset values, read-only registers and the band walk
  task automatic run_registers();
    logic [7:0] value;
    logic [2:0] before_a, before_b;
    int moves, bad_moves, cycles;
    set_temps(25.0, 25.0);
    rst_n = 1'b0;
    repeat (4) @(posedge clk_logic);
    #1;
    rst_n = 1'b1;
    repeat (2) @(posedge clk_logic);

    read_byte(4'h0, value); check(value == 8'h00, $sformatf("control resets to 0x00 (0x%02x)", value));
    read_byte(4'h2, value); check(value == 8'h44, $sformatf("band resets to 0x44 (0x%02x)", value));
    read_byte(4'h3, value); check(value == 8'h04, $sformatf("trim resets to 4 (0x%02x)", value));
    read_byte(4'h4, value); check(value == 8'h04, $sformatf("lock_in resets to 4 (0x%02x)", value));
    read_byte(4'h5, value); check(value == 8'h04, $sformatf("lock_out resets to 4 (0x%02x)", value));
    read_byte(4'h6, value); check(value == 8'h00, $sformatf("losses reset to 0 (0x%02x)", value));
    read_byte(4'h7, value); check(value == 8'h00, $sformatf("cal_count resets to 0 (0x%02x)", value));

    bus_write_byte(4'h4, 8'h06);
    bus_write_byte(4'h5, 8'h05);
    bus_write_byte(4'h3, 8'h07);
    read_byte(4'h4, value); check(value == 8'h06, "lock_in reads back 6");
    read_byte(4'h5, value); check(value == 8'h05, "lock_out reads back 5");
    read_byte(4'h3, value); check(value == 8'h07 && logic_trim == 4'd7, "trim reads back 7 and drives the pump");
    bus_write_byte(4'h3, 8'h04);
    bus_write_byte(4'h0, 8'h06);
    read_byte(4'h0, value); check(value[4:0] == 5'h06, $sformatf("control reads back 0x06 (0x%02x)", value));
    bus_write_byte(4'h0, 8'h00);
    bus_write_byte(4'h6, 8'hff);
    bus_write_byte(4'h7, 8'hff);
    read_byte(4'h6, value); check(value == 8'h00, "losses ignores a write");
    read_byte(4'h7, value); check(value == 8'h00, "cal_count ignores a write");
    bus_write_byte(4'h4, 8'h04);
    bus_write_byte(4'h5, 8'h04);

    // band write in standby, walked one step a cycle on one line at a time
    start_locked(8'h01, 1'b0, 20000.0);
    bus_write_byte(4'h0, 8'h09);
    repeat (8) @(posedge clk_logic);
    fork
      bus_write_byte(4'h2, 8'h17);
      begin
        moves = 0;
        bad_moves = 0;
        cycles = 0;
        before_a = logic_band_a;
        before_b = logic_band_b;
        repeat (20) begin
          @(posedge clk_logic);
          #1;
          if ({logic_band_a, logic_band_b} != {before_a, before_b}) begin
            moves++;
            if ($countones({logic_band_a ^ before_a, logic_band_b ^ before_b}) != 1) bad_moves++;
          end
          before_a = logic_band_a;
          before_b = logic_band_b;
        end
      end
    join
    $display("band_walk_moves = %0d", moves);
    check(bad_moves == 0, $sformatf("every band move changes one Gray bit (%0d moves did not)", bad_moves));
    check(gray_to_binary(logic_band_a) == 7 && gray_to_binary(logic_band_b) == 1,
          $sformatf("band walk ends at A 7 B 1 (A %0d B %0d)", gray_to_binary(logic_band_a), gray_to_binary(logic_band_b)));
    read_byte(4'h2, value); check(value == 8'h17, $sformatf("band reads back 0x17 (0x%02x)", value));

    // wake far from the lock point, tracking brings it back with band steps
    watch_locked_rise();
    bus_write_byte(4'h0, 8'h01);
    #3000000;
    $display("band_a = %0d", gray_to_binary(logic_band_a));
    $display("band_b = %0d", gray_to_binary(logic_band_b));
    check(locked_rise_ps >= 0.0, "locked again after the band write");
    check_settled();
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case given (+case=NAME)");
    if (case_name == "cold" || case_name == "cal") run_cold();
    else if (case_name == "cal_fail") run_cal_fail();
    else if (case_name == "relock") run_relock();
    else if (case_name == "stale_up") run_stale_up();
    else if (case_name == "ramp") run_ramp(8'h01);
    else if (case_name == "ramp_gated") run_ramp(8'h03);
    else if (case_name == "hold_loss") run_hold_loss();
    else if (case_name == "registers") run_registers();
    else if (case_name == "die") run_die(1'b0, 1'b0);
    else if (case_name == "die_edge_high") run_die(1'b1, 1'b1);
    else if (case_name == "die_edge_low") run_die(1'b1, 1'b0);
    else if (case_name == "balance_fail") run_balance_fail();
    else if (case_name == "standby_in_cal") run_standby_in_cal();
    else if (case_name == "wake_balance") run_wake_balance();
    else $fatal(1, "unknown case %s", case_name);
    check(abaskew_params::failures == 0, $sformatf("%0d model assertions fired", abaskew_params::failures));
    $display("assertion_failures = %0d", abaskew_params::failures);
    $display("case_failures = %0d", case_failures);
    $finish;
  end

  initial begin
    #(CASE_LIMIT_PS);
    $display("check failed in %s: time limit of %0.0f us reached", case_name, CASE_LIMIT_PS / 1.0e6);
    $display("case_failures = %0d", case_failures + 1);
    $finish;
  end

endmodule
