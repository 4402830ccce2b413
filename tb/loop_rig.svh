// the macro, its two tile trees and the logic, shared by the model and logic benches

import abaskew_params::*;

localparam real PERIOD_PS = 250.0;

// core clock
logic clk_in = 1'b0;
always #(PERIOD_PS / 2.0) clk_in = ~clk_in;

// tile conditions
real temp_a = 25.0;
real temp_b = 25.0;
real vdd_a = 0.7;
real vdd_b = 0.7;

// macro pins
logic       line_a, line_b, leaf_a, leaf_b;
logic [2:0] band_a, band_b;
logic [3:0] trim;
logic [5:0] balance;
logic       run, cal, pump_en, preset, clear, gated, cmp_arm, enable;
logic       lead, outside, vc_high, vc_low, clk_logic;
real        vca, vcb;

// logic pins
logic       rst_n = 1'b0;
logic [2:0] logic_band_a, logic_band_b;
logic [3:0] logic_trim;
logic [5:0] logic_balance;
logic       logic_run, logic_cal, logic_pump_en, logic_preset, logic_clear;
logic       logic_gated, logic_cmp_arm, logic_bias_en;
logic       locked, cal_fail;
logic       bus_sel = 1'b0;
logic       bus_write = 1'b0;
logic [3:0] bus_addr = 4'd0;
logic [7:0] bus_wdata = 8'd0;
logic [7:0] bus_rdata;

// pins driven by the bench instead of the logic (open-loop cases)
logic       direct = 1'b0;
logic [2:0] direct_band_a = 3'b110;
logic [2:0] direct_band_b = 3'b110;
logic [3:0] direct_trim = 4'd4;
logic [5:0] direct_balance = 6'd0;
logic       direct_run = 1'b0;
logic       direct_cal = 1'b0;
logic       direct_pump_en = 1'b0;
logic       direct_preset = 1'b0;
logic       direct_clear = 1'b1;
logic       direct_gated = 1'b0;
logic       direct_cmp_arm = 1'b0;
logic       direct_enable = 1'b0;

assign band_a  = direct ? direct_band_a  : logic_band_a;
assign band_b  = direct ? direct_band_b  : logic_band_b;
assign trim    = direct ? direct_trim    : logic_trim;
assign balance = direct ? direct_balance : logic_balance;
assign run     = direct ? direct_run     : logic_run;
assign cal     = direct ? direct_cal     : logic_cal;
assign pump_en = direct ? direct_pump_en : logic_pump_en;
assign preset  = direct ? direct_preset  : logic_preset;
assign clear   = direct ? direct_clear   : logic_clear;
assign gated   = direct ? direct_gated   : logic_gated;
assign cmp_arm = direct ? direct_cmp_arm : logic_cmp_arm;
assign enable  = direct ? direct_enable  : logic_bias_en;

abaskew_model dut (
  .clk_in(clk_in), .line_a(line_a), .line_b(line_b), .leaf_a(leaf_a), .leaf_b(leaf_b),
  .band_a(band_a), .band_b(band_b), .run(run), .trim(trim), .balance(balance), .cal(cal), .pump_en(pump_en),
  .preset(preset), .clear(clear), .gated(gated), .cmp_arm(cmp_arm), .enable(enable),
  .vca(vca), .vcb(vcb), .lead(lead), .outside(outside), .vc_high(vc_high), .vc_low(vc_low),
  .clk_logic(clk_logic), .temp_a(temp_a), .temp_b(temp_b), .vdd_a(vdd_a), .vdd_b(vdd_b)
);

tile_tree_model #(.TREE_B(1'b0)) tree_a (.in(line_a), .leaf(leaf_a), .temp(temp_a), .supply(vdd_a));
tile_tree_model #(.TREE_B(1'b1)) tree_b (.in(line_b), .leaf(leaf_b), .temp(temp_b), .supply(vdd_b));

abaskew_logic logic_top (
  .clk(clk_logic), .rst_n(rst_n),
  .lead(lead), .outside(outside), .vc_high(vc_high), .vc_low(vc_low),
  .band_a(logic_band_a), .band_b(logic_band_b), .run(logic_run), .trim(logic_trim), .balance(logic_balance),
  .cal(logic_cal), .pump_en(logic_pump_en), .preset(logic_preset), .clear(logic_clear),
  .gated(logic_gated), .cmp_arm(logic_cmp_arm), .bias_en(logic_bias_en),
  .locked(locked), .cal_fail(cal_fail),
  .bus_sel(bus_sel), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
  .bus_rdata(bus_rdata)
);

// this die's offsets, zero on the nominal die
real die_pump_ps = 0.0;
real die_sensor_ps = 0.0;
real die_high_mv = 0.0;
real die_low_mv = 0.0;

// A die file holds records of a name and a number, each name at most once:
// pump_offset_ps, sensor_offset_ps, monitor_high_mv and monitor_low_mv.
task automatic read_die(string path);
  int fd, fields, line_number, slot;
  string text, name, value;
  bit seen [4];
  real number;
  fd = $fopen(path, "r");
  if (fd == 0) $fatal(1, "die file %s cannot be opened", path);
  line_number = 0;
  seen = '{0, 0, 0, 0};
  while ($fgets(text, fd)) begin
    line_number++;
    name = "";
    value = "";
    fields = $sscanf(text, "%s %s %s", name, value, value);
    if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
    if (fields != 2 || !is_number(value))
      $fatal(1, "die file %s line %0d: expected a name and a number", path, line_number);
    number = value.atoreal();
    if (name == "pump_offset_ps") begin slot = 0; die_pump_ps = number; end
    else if (name == "sensor_offset_ps") begin slot = 1; die_sensor_ps = number; end
    else if (name == "monitor_high_mv") begin slot = 2; die_high_mv = number; end
    else if (name == "monitor_low_mv") begin slot = 3; die_low_mv = number; end
    else $fatal(1, "die file %s line %0d: unknown record %s", path, line_number, name);
    if (seen[slot]) $fatal(1, "die file %s line %0d: %s is repeated", path, line_number, name);
    seen[slot] = 1'b1;
  end
  $fclose(fd);
endtask

// start the parameter file and the die before any case reads them
initial begin
  string path;
  real bands;
  load();
  if ($value$plusargs("tree_bands=%f", bands)) begin
    shift_tree_b(bands);
    $display("tree_bands = %0.2f", bands);
  end
  vdd_a = abaskew_params::vdd;
  vdd_b = abaskew_params::vdd;
  if ($value$plusargs("die=%s", path)) read_die(path);
  dut.set_offsets(die_pump_ps, die_sensor_ps, die_high_mv / 1000.0, die_low_mv / 1000.0);
  $display("die_pump_offset_ps = %0.3f", die_pump_ps);
  $display("die_sensor_offset_ps = %0.3f", die_sensor_ps);
  $display("die_monitor_high_mv = %0.3f", die_high_mv);
  $display("die_monitor_low_mv = %0.3f", die_low_mv);
end

// plusargs
function automatic real real_arg(string name, real fallback);
  real value;
  string pattern;
  pattern = {name, "=%f"};
  if ($value$plusargs(pattern, value)) return value;
  return fallback;
endfunction

function automatic int int_arg(string name, int fallback);
  int value;
  string pattern;
  pattern = {name, "=%d"};
  if ($value$plusargs(pattern, value)) return value;
  return fallback;
endfunction

// byte bus, driven between clock edges, with a read that also suits registered data
task automatic bus_write_byte(logic [3:0] address, logic [7:0] data);
  @(negedge clk_logic);
  bus_sel = 1'b1;
  bus_write = 1'b1;
  bus_addr = address;
  bus_wdata = data;
  @(negedge clk_logic);
  bus_sel = 1'b0;
  bus_write = 1'b0;
endtask

task automatic bus_read_byte(logic [3:0] address, output logic [7:0] data);
  @(negedge clk_logic);
  bus_sel = 1'b1;
  bus_write = 1'b0;
  bus_addr = address;
  @(negedge clk_logic);
  @(negedge clk_logic);
  data = bus_rdata;
  bus_sel = 1'b0;
endtask

// compared pairs
int   edges_file = 0;
int   pairs_seen = 0;
real  skew_ps = 0.0;
real  peak_skew_ps = 0.0;
logic watch_peak = 1'b0;
real  sum_abs_skew = 0.0;
int   summed_pairs = 0;

// relock, the first pair from which |skew| stays within the limit for a run of pairs
real  relock_limit_ps = 8.0;
int   relock_run_pairs = 20;
real  relock_from_ps = -1.0;
real  relock_candidate_ps = 0.0;
int   relock_run = 0;
real  relock_at_ps = -1.0;

always @(dut.sense.compared) begin
  pairs_seen++;
  skew_ps = dut.sense.last_skew_ps;
  if (edges_file != 0) $fdisplay(edges_file, "%0.3f %0.4f", dut.sense.last_pair_ps, skew_ps);
  if (watch_peak && (skew_ps > peak_skew_ps || -skew_ps > peak_skew_ps))
    peak_skew_ps = skew_ps > 0.0 ? skew_ps : -skew_ps;
  sum_abs_skew += skew_ps > 0.0 ? skew_ps : -skew_ps;
  summed_pairs++;
  if (relock_from_ps >= 0.0 && relock_at_ps < 0.0) begin
    if (skew_ps <= relock_limit_ps && skew_ps >= -relock_limit_ps) begin
      if (relock_run == 0) relock_candidate_ps = dut.sense.last_pair_ps;
      relock_run++;
      if (relock_run >= relock_run_pairs) relock_at_ps = relock_candidate_ps;
    end else begin
      relock_run = 0;
    end
  end
end

task automatic start_relock_watch();
  relock_from_ps = $realtime;
  relock_run = 0;
  relock_at_ps = -1.0;
endtask

task automatic start_average();
  sum_abs_skew = 0.0;
  summed_pairs = 0;
endtask

function automatic real mean_abs_skew();
  return summed_pairs > 0 ? sum_abs_skew / summed_pairs : -1.0;
endfunction

// band steps
int   band_changes = 0;
always @(logic_band_a or logic_band_b) if (!direct && rst_n) band_changes++;

// temperature extremes seen by the case
real temp_low = 1.0e9;
real temp_high = -1.0e9;

task automatic set_temps(real a, real b);
  temp_a = a;
  temp_b = b;
  if (a < temp_low) temp_low = a;
  if (b < temp_low) temp_low = b;
  if (a > temp_high) temp_high = a;
  if (b > temp_high) temp_high = b;
endtask

// loop gain from the model's own coefficients at its operating point,
// K = (g_A + g_B CA/CB) slope(trim)
function automatic real loop_gain(logic [3:0] code);
  real gain_a, gain_b;
  gain_a = dut.line_a_model.gain_at(dut.vca);
  gain_b = dut.line_b_model.gain_at(dut.vcb);
  return (gain_a + gain_b / dut.pump.cap_ratio) * dut.pump.slope_per_ps(code, 1'b0);
endfunction

// reset, then enable from the control register
task automatic cold_start(logic [7:0] control);
  direct = 1'b0;
  rst_n = 1'b0;
  repeat (4) @(posedge clk_logic);
  #1;
  rst_n = 1'b1;
  repeat (2) @(posedge clk_logic);
  bus_write_byte(4'h0, control);
endtask

// status bits from the register
task automatic read_status(output logic is_locked, output logic is_cal_done, output logic [3:0] state);
  logic [7:0] status;
  bus_read_byte(4'h1, status);
  is_locked = status[0];
  is_cal_done = status[2];
  state = status[7:4];
endtask

// wait for locked (and cal_done when asked), giving the time of lock or -1
task automatic wait_lock(real limit_ns, bit with_cal, output real lock_ps);
  logic is_locked, is_cal_done;
  logic [3:0] state;
  real deadline;
  deadline = $realtime + limit_ns * 1000.0;
  lock_ps = -1.0;
  forever begin
    repeat (8) @(posedge clk_logic);
    read_status(is_locked, is_cal_done, state);
    if (is_locked && (is_cal_done || !with_cal)) begin
      lock_ps = $realtime;
      break;
    end
    if ($realtime > deadline) break;
  end
endtask

// time of the first rise of locked after a moment
real locked_rise_ps = -1.0;
real locked_watch_from_ps = 0.0;
always @(posedge locked)
  if (locked_rise_ps < 0.0 && $realtime >= locked_watch_from_ps) locked_rise_ps = $realtime;

task automatic watch_locked_rise();
  locked_watch_from_ps = $realtime;
  locked_rise_ps = -1.0;
endtask
