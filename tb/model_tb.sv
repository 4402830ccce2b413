`timescale 1ps/1fs

module model_tb;

  `include "loop_rig.svh"

  string case_name;

  // open loop with the codes held, the pump on in continuous mode and clear
  // released at 0.5 ns (or +release_ps)
  task automatic run_step();
    string path;
    real start_vca, start_vcb, stop_ns, first_skew, gain_start, release_ps;
    int first_pair;
    direct = 1'b1;
    direct_band_a = binary_to_gray(int_arg("band_a", 4));
    direct_band_b = binary_to_gray(int_arg("band_b", 4));
    direct_trim = int_arg("trim", 4);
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
    #(release_ps - 1.0);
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

  // tile A from 0 to 100 C, tile B 30 C behind it and held at 0 C until A passes 30 C
  task automatic run_ramp();
    real span_c, ramp_ps, step_ps, start_ps, start_c, tile_a;
    int steps, switches_before;
    span_c = 100.0;
    ramp_ps = real_arg("ramp_us", 50.0) * 1.0e6;
    step_ps = 5000.0;
    steps = $rtoi(ramp_ps / step_ps);
    start_and_settle(0.0, 50000.0);
    switches_before = band_changes;
    peak_skew_ps = 0.0;
    watch_peak = 1'b1;
    start_ps = $realtime;
    start_c = temp_a;
    for (int i = 1; i <= steps; i++) begin
      #(step_ps);
      tile_a = span_c * i / steps;
      set_temps(tile_a, tile_a > 30.0 ? tile_a - 30.0 : 0.0);
    end
    watch_peak = 1'b0;
    $display("ramp_skew_ps = %0.3f", peak_skew_ps);
    $display("ramp_span_c = %0.2f", temp_a - start_c);
    $display("ramp_end_temp_b_c = %0.2f", temp_b);
    $display("ramp_us = %0.3f", ($realtime - start_ps) / 1.0e6);
    $display("ramp_band_switches = %0d", band_changes - switches_before);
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
