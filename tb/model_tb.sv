`timescale 1ps/1fs

module model_tb;

  `include "loop_rig.svh"

  string case_name;

  // open loop with the codes held, the pump on in continuous mode and clear
  // released at 0.5 ns (or +release_ps)
  task automatic run_step();
    string path;
    real start_vca, start_vcb, stop_ns, first_skew, gain_start, release_ps, cal_ps;
    int first_pair;
    direct = 1'b1;
    direct_band_a = binary_to_gray(int_arg("band_a", 4));
    direct_band_b = binary_to_gray(int_arg("band_b", 4));
    direct_trim = int_arg("trim", 4);
    direct_balance = 6'(int_arg("balance", 0));
    start_vca = real_arg("vca", -1.0);
    start_vcb = real_arg("vcb", -1.0);
    if (start_vca < 0.0 || start_vcb < 0.0) $fatal(1, "the step case needs +vca=V and +vcb=V");
    stop_ns = real_arg("stop_ns", 20.0);
    release_ps = real_arg("release_ps", 500.0);
    set_temps(real_arg("temp", 25.0), real_arg("temp", 25.0));
    if ($value$plusargs("edges=%s", path)) begin
      edges_file = $fopen(path, "w");
      if (edges_file == 0) $fatal(1, "cannot write %s", path);
    end
    direct_enable = 1'b1;
    direct_run = 1'b1;
    direct_pump_en = 1'b1;
    direct_clear = 1'b1;
    dut.pump.set_voltages(start_vca, start_vcb);
    #1;
    gain_start = loop_gain(direct_trim);

    // cal raised before the release (+cal_ps), which joins the added capacitance
    cal_ps = real_arg("cal_ps", -1.0);
    if (cal_ps >= 0.0) begin
      if (cal_ps < 1.0 || cal_ps >= release_ps) $fatal(1, "+cal_ps must fall between 1 ps and the release");
      #(cal_ps - $realtime);
      $display("cal_vca_before_v = %0.5f", vca);
      $display("cal_vcb_before_v = %0.5f", vcb);
      direct_cal = 1'b1;
      #1;
      $display("cal_vca_after_v = %0.5f", vca);
      $display("cal_vcb_after_v = %0.5f", vcb);
      $display("cal_vmid_v = %0.5f", dut.vmid);
    end
    #(release_ps - $realtime);
    direct_clear = 1'b0;

    first_pair = pairs_seen;
    wait (pairs_seen > first_pair);
    first_skew = skew_ps;
    $display("step_first_pair_ns = %0.3f", dut.sense.last_pair_ps / 1000.0);
    $display("step_first_skew_ps = %0.3f", first_skew);

    #(stop_ns * 1000.0 - $realtime);
    start_average();
    repeat (20) @(dut.sense.compared);
    if (edges_file != 0) $fclose(edges_file);
    edges_file = 0;
    $display("step_pairs = %0d", pairs_seen - first_pair);
    $display("step_settled_skew_ps = %0.3f", skew_ps);
    $display("step_vca_v = %0.4f", vca);
    $display("step_vcb_v = %0.4f", vcb);
    $display("loop_gain_start = %0.4f", gain_start);
    $display("loop_gain_settled = %0.4f", loop_gain(direct_trim));
  endtask

  // cold start with calibration
  real  lock_ps, enable_ps;
  logic ok = 1'b1;

  task automatic start_and_settle(real temp, real limit_ns);
    logic [7:0] value;
    set_temps(temp, temp);
    enable_ps = $realtime;
    watch_locked_rise();
    cold_start(8'h11);
    wait_lock(limit_ns, 1'b1, lock_ps);
    if (lock_ps < 0.0) begin
      $display("error: no lock with calibration done within %0.0f ns", limit_ns);
      ok = 1'b0;
    end
    #200000;
  endtask

  task automatic report_operating_point();
    logic [7:0] value;
    $display("band_a = %0d", gray_to_binary(logic_band_a));
    $display("band_b = %0d", gray_to_binary(logic_band_b));
    $display("trim = %0d", logic_trim);
    $display("balance = %0d", $signed(logic_balance));
    $display("cal_fail = %0d", cal_fail);
    bus_read_byte(4'h7, value);
    $display("cal_count = %0d", value);
    $display("k_untrimmed = %0.4f", loop_gain(4'd4));
    $display("k_trimmed = %0.4f", loop_gain(logic_trim));
    $display("vca_v = %0.4f", vca);
    $display("vcb_v = %0.4f", vcb);
  endtask

  task automatic run_cold();
    start_and_settle(real_arg("temp", 25.0), 50000.0);
    start_average();
    repeat (100) @(dut.sense.compared);
    $display("lock_ns = %0.1f", (locked_rise_ps - enable_ps) / 1000.0);
    $display("lock_cal_done_ns = %0.1f", (lock_ps - enable_ps) / 1000.0);
    report_operating_point();
    $display("settled_abs_skew_ps = %0.3f", mean_abs_skew());
  endtask

  // standby with every temperature 30 C up, then wake
  task automatic run_relock();
    real start_temp, sleep_ps, wake_ps, rise, vca_before;
    int steps_before;
    start_temp = real_arg("temp", 25.0);
    start_and_settle(start_temp, 50000.0);
    bus_write_byte(4'h0, 8'h19);
    sleep_ps = $realtime;
    repeat (4) @(posedge clk_logic);
    vca_before = vca;
    rise = 0.0;
    repeat (2000) begin
      #10000;
      rise += 30.0 / 2000.0;
      set_temps(start_temp + rise, start_temp + rise);
    end
    steps_before = band_changes;
    $display("standby_vca_droop_mv = %0.2f", (vca - vca_before) * 1000.0);
    bus_write_byte(4'h0, 8'h11);
    wake_ps = $realtime;
    start_relock_watch();
    #1000000;
    $display("relock_ns = %0.2f", relock_at_ps < 0.0 ? 1.0e6 : (relock_at_ps - wake_ps) / 1000.0);
    if (relock_at_ps < 0.0) ok = 1'b0;
    $display("standby_us = %0.2f", (wake_ps - sleep_ps) / 1.0e6);
    $display("drift_c = %0.2f", rise);
    $display("temp_min_c = %0.2f", temp_low);
    $display("temp_max_c = %0.2f", temp_high);
    $display("band_steps_after_wake = %0d", band_changes - steps_before);
  endtask

  // fitted line and tree delay of one path
  function automatic real path_ps(int band, bit tile_b, real vc, real temp);
    real x;
    x = vc - at(BIAS_VMID, temp);
    return at(LINE_C0 + band, temp) + x * (at(LINE_C1 + band, temp) + x * at(LINE_C2 + band, temp)) +
           at(tile_b ? TREE_B : TREE_A, temp);
  endfunction

  // change of t_b - t_a over the ramp, codes and control voltages held
  function automatic real ramp_drift_ps(int band_a_now, int band_b_now, real vc_a, real start_c,
                                        real end_a, real end_b);
    real vc_b;
    vc_b = 2.0 * dut.vmid - vc_a;
    return path_ps(band_b_now, 1'b1, vc_b, end_b) - path_ps(band_b_now, 1'b1, vc_b, start_c) -
           path_ps(band_a_now, 1'b0, vc_a, end_a) + path_ps(band_a_now, 1'b0, vc_a, start_c);
  endfunction

  localparam logic [3:0] HOLD_STATE = 4'd5;

  // wait for hold through the status register
  task automatic wait_hold(real limit_ns, output bit held);
    logic is_locked, is_cal_done;
    logic [3:0] state;
    real deadline;
    deadline = $realtime + limit_ns * 1000.0;
    held = 1'b0;
    while (!held && $realtime <= deadline) begin
      repeat (4) @(posedge clk_logic);
      read_status(is_locked, is_cal_done, state);
      held = is_locked && state == HOLD_STATE;
    end
  endtask

  // Walk D towards one VC limit through the band register. The writes are
  // made in hold mode, so each step lands with the pump off and the loop
  // relocks through a loss of lock. A write during tracking would count in
  // the model's check as a second band step of one excursion.
  task automatic walk_to_limit(bit to_low, output string where);
    logic [7:0] value;
    int band_a_now, band_b_now, target_a, target_b, walked;
    real last_vca, band_v, margin;
    bit held;
    string limit;
    if (to_low) limit = "above the low limit";
    else limit = "below the high limit";
    band_v = 0.0;
    walked = 0;
    bus_write_byte(4'h0, 8'h15);
    wait_hold(20000.0, held);
    if (!held) begin
      $display("error: no hold after the cold start");
      ok = 1'b0;
      where = "where the cold start left it, because the loop did not reach hold";
      return;
    end

    forever begin
      bus_read_byte(4'h2, value);
      band_a_now = value[2:0];
      band_b_now = value[6:4];
      margin = to_low ? vca - dut.vc_lo_ref : dut.vc_hi_ref - vca;
      if (walked > 0 && margin <= band_v) begin
        where = $sformatf("within one band %s (%0.1f mV, a band is %0.1f mV)", limit, margin * 1000.0,
                          band_v * 1000.0);
        break;
      end

      target_a = band_a_now;
      target_b = band_b_now;
      if (to_low) begin
        if ((band_a_now + band_b_now >= 8 || band_b_now == 7) && band_a_now != 0) target_a--;
        else if (band_b_now != 7) target_b++;
      end else begin
        if ((band_a_now + band_b_now <= 8 || band_b_now == 0) && band_a_now != 7) target_a++;
        else if (band_b_now != 0) target_b--;
      end
      if (target_a == band_a_now && target_b == band_b_now) begin
        where = $sformatf("%0.1f mV %s, with D at its end", margin * 1000.0, limit);
        break;
      end

      last_vca = vca;
      bus_write_byte(4'h2, {1'b0, target_b[2:0], 1'b0, target_a[2:0]});
      repeat (40) begin
        @(posedge clk_logic);
        if (!locked) break;
      end
      wait_hold(20000.0, held);
      if (!held) begin
        $display("error: no relock within 20 us of the band write to A %0d B %0d", target_a, target_b);
        ok = 1'b0;
        where = "where a band write left it without relock";
        break;
      end
      walked++;

      // stepped back by the logic
      bus_read_byte(4'h2, value);
      band_a_now = value[2:0];
      band_b_now = value[6:4];
      if ((to_low && band_a_now - band_b_now > target_a - target_b) ||
          (!to_low && band_a_now - band_b_now < target_a - target_b)) begin
        where = $sformatf("one band %s, where the logic stepped back from the limit", limit);
        break;
      end
      band_v = to_low ? last_vca - vca : vca - last_vca;
    end

    bus_write_byte(4'h0, 8'h11);
  endtask

  // VCA extremes over the ramp
  real  vca_low, vca_high;
  logic watch_vca = 1'b0;

  always @(dut.sense.compared)
    if (watch_vca) begin
      if (vca < vca_low) vca_low = vca;
      if (vca > vca_high) vca_high = vca;
    end

  // Tile A from 0 to 100 C, tile B 30 C behind it and held at 0 C until A
  // passes 30 C. The ramp starts within one band of the VC limit that the
  // heating drives VCA towards, so that it crosses band boundaries.
  task automatic run_ramp();
    real span_c, lag_c, ramp_ps, step_ps, start_ps, start_c, tile_a, lock_again_ps;
    int steps, switches_before;
    bit to_low;
    string where;
    span_c = 100.0;
    lag_c = 30.0;
    ramp_ps = real_arg("ramp_us", 50.0) * 1.0e6;
    step_ps = 5000.0;
    steps = $rtoi(ramp_ps / step_ps);
    start_and_settle(0.0, 50000.0);
    start_c = temp_a;

    // The direction is judged with VCA at the low limit, because the change
    // of line gain with temperature moves VC there as much as the lag
    // between the tiles does.
    to_low = ramp_drift_ps(gray_to_binary(logic_band_a), gray_to_binary(logic_band_b), dut.vc_lo_ref,
                           start_c, start_c + span_c, start_c + span_c - lag_c) > 0.0;
    walk_to_limit(to_low, where);
    wait_lock(20000.0, 1'b0, lock_again_ps);
    if (lock_again_ps < 0.0) begin
      $display("error: no lock in continuous tracking after the walk");
      ok = 1'b0;
    end
    #200000;
    $display("ramp starts with VCA %s", where);

    switches_before = band_changes;
    peak_skew_ps = 0.0;
    watch_peak = 1'b1;
    vca_low = vca;
    vca_high = vca;
    watch_vca = 1'b1;
    start_ps = $realtime;
    $display("ramp_start_vca_v = %0.4f", vca);
    $display("ramp_start_band_a = %0d", gray_to_binary(logic_band_a));
    $display("ramp_start_band_b = %0d", gray_to_binary(logic_band_b));
    for (int i = 1; i <= steps; i++) begin
      #(step_ps);
      tile_a = start_c + span_c * i / steps;
      set_temps(tile_a, tile_a > start_c + lag_c ? tile_a - lag_c : start_c);
    end
    watch_peak = 1'b0;
    watch_vca = 1'b0;
    $display("ramp_skew_ps = %0.3f", peak_skew_ps);
    $display("ramp_span_c = %0.2f", temp_a - start_c);
    $display("ramp_end_temp_b_c = %0.2f", temp_b);
    $display("ramp_us = %0.3f", ($realtime - start_ps) / 1.0e6);
    $display("ramp_band_switches = %0d", band_changes - switches_before);
    $display("ramp_vca_min_v = %0.4f", vca_low);
    $display("ramp_vca_max_v = %0.4f", vca_high);
    $display("temp_min_c = %0.2f", temp_low);
    $display("temp_max_c = %0.2f", temp_high);
    $display("band_a = %0d", gray_to_binary(logic_band_a));
    $display("band_b = %0d", gray_to_binary(logic_band_b));
    $display("vca_v = %0.4f", vca);
    $display("vcb_v = %0.4f", vcb);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case given (+case=NAME)");
    if (case_name == "step") run_step();
    else if (case_name == "cold") run_cold();
    else if (case_name == "relock") run_relock();
    else if (case_name == "ramp") run_ramp();
    else $fatal(1, "unknown case %s", case_name);
    $display("assertion_failures = %0d", abaskew_params::failures);
    $finish;
  end

endmodule
