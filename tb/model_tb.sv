`timescale 1ps/1fs

module model_tb;

  `include "loop_rig.svh"

  string case_name;

  // open loop: codes held, continuous mode, pump on, clear released at 0.5 ns
  task automatic run_step();
    string path;
    real start_vca, start_vcb, stop_ns, first_skew, gain_start;
    int first_pair;
    direct = 1'b1;
    direct_band_a = binary_to_gray(int_arg("band_a", 4));
    direct_band_b = binary_to_gray(int_arg("band_b", 4));
    direct_trim = int_arg("trim", 4);
    start_vca = real_arg("vca", -1.0);
    start_vcb = real_arg("vcb", -1.0);
    if (start_vca < 0.0 || start_vcb < 0.0) $fatal(1, "the step case needs +vca=V and +vcb=V");
    stop_ns = real_arg("stop_ns", 20.0);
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
    #499;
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

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case given (+case=NAME)");
    if (case_name == "step") run_step();
    else $fatal(1, "unknown case %s", case_name);
    $display("assertion_failures = %0d", abaskew_params::failures);
    $finish;
  end

endmodule
