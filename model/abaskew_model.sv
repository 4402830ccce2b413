`timescale 1ps/1fs

module abaskew_model (
  input  logic       clk_in,
  output logic       line_a,
  output logic       line_b,
  input  logic       leaf_a,
  input  logic       leaf_b,
  input  logic [2:0] band_a,    // Gray code, bit 0 is band_a0
  input  logic [2:0] band_b,
  input  logic       run,
  input  logic [3:0] trim,
  input  logic [5:0] balance,   // two's complement
  input  logic       cal,
  input  logic       pump_en,
  input  logic       preset,
  input  logic       clear,
  input  logic       gated,
  input  logic       cmp_arm,
  input  logic       enable,
  output real        vca,
  output real        vcb,
  output logic       lead,
  output logic       outside,
  output logic       vc_high,
  output logic       vc_low,
  output logic       clk_logic,
  input  real        temp_a,
  input  real        temp_b,
  input  real        vdd_a,
  input  real        vdd_b
);
  import abaskew_params::*;

  localparam real HALF_PERIOD_PS = 125.0;
  localparam real WATCH_PS = 20000.0;

  logic out_a, out_b, out_div;
  logic run_q;
  logic up, dn;
  logic bias_on;
  real  vmid, vc_hi_ref, vc_lo_ref;

  // blocks on vdd sit between the tiles, at their mean temperature
  real temp_core;
  always_comb temp_core = 0.5 * (temp_a + temp_b);

  // clock entry
  input_buffer_model buffer (
    .in(clk_in), .out_a(out_a), .out_b(out_b), .out_div(out_div), .temp(temp_core)
  );

  run_retime_model retime (.clk(out_div), .run(run), .run_q(run_q));

  // lines, one per tile supply
  delay_line_model line_a_model (
    .in(out_a), .out(line_a), .vc(vca), .band(band_a), .run(run_q), .bias_on(bias_on),
    .temp(temp_a), .supply(vdd_a)
  );

  delay_line_model line_b_model (
    .in(out_b), .out(line_b), .vc(vcb), .band(band_b), .run(run_q), .bias_on(bias_on),
    .temp(temp_b), .supply(vdd_b)
  );

  // sensor and pump
  skew_sensor_model sense (
    .leaf_a(leaf_a), .leaf_b(leaf_b), .cmp_arm(cmp_arm), .gated(gated), .clear(clear),
    .up(up), .dn(dn), .lead(lead), .outside(outside), .temp(temp_core)
  );

  charge_pump_model pump (
    .up(up), .dn(dn), .trim(trim), .balance(balance), .cal(cal), .pump_en(pump_en), .preset(preset),
    .bias_on(bias_on), .vmid(vmid), .temp(temp_core), .vca(vca), .vcb(vcb)
  );

  // bias, window monitor, logic clock
  replica_bias_model bias (
    .enable(enable), .bias_on(bias_on), .vmid(vmid), .vc_hi_ref(vc_hi_ref),
    .vc_lo_ref(vc_lo_ref), .temp(temp_core)
  );

  vc_monitor_model monitor (
    .clk(clk_logic), .vca(vca), .vcb(vcb), .vc_hi_ref(vc_hi_ref), .vc_lo_ref(vc_lo_ref),
    .vc_high(vc_high), .vc_low(vc_low)
  );

  divider_model divider (.in(out_div), .clk_logic(clk_logic), .temp(temp_core));

  // this die's offsets: the pump's own (ps of UP-equivalent width per update),
  // the sensor's balance beyond its fit (ps) and the monitor's trips (V)
  task automatic set_offsets(real pump_ps, real sensor_ps, real high_v, real low_v);
    pump.offset_ps = pump_ps;
    sense.die_offset_ps = sensor_ps;
    sense.update();
    monitor.high_offset = high_v;
    monitor.low_offset = low_v;
  endtask

  // One tracking band step per excursion of VCA or VCB from the window, the
  // window seen as the monitor sees it. cal is high through the whole
  // calibration, so its band steps are told apart by cal itself. The grace
  // after cal falls covers only the walk back to the marked bands after a
  // failure or an abort, at most four moves, one a logic cycle.
  localparam real CAL_GRACE_PS = 20000.0;

  logic vc_inside = 1'b1;
  int   steps_this_excursion = 1;
  int   band_steps = 0;
  real  cal_seen_ps = -1.0e12;
  logic [5:0] bands_before = 6'bx;

  always @(posedge clk_logic) begin
    if (bias_on && (vca > vc_hi_ref + monitor.high_offset || vcb < vc_lo_ref - monitor.high_offset ||
                    vca < vc_lo_ref - monitor.low_offset || vcb > vc_hi_ref + monitor.low_offset)) begin
      if (vc_inside) steps_this_excursion = 0;
      vc_inside = 1'b0;
    end else begin
      vc_inside = 1'b1;
    end
  end

  always @(negedge cal) cal_seen_ps = $realtime;
  // a step before any excursion counts as the second of one
  always @(posedge preset) steps_this_excursion = 1;

  always @(band_a or band_b) begin
    if (!$isunknown(bands_before) && !$isunknown({band_a, band_b})) begin
      band_steps++;
      if (pump_en && !preset && !cal && $realtime - cal_seen_ps > CAL_GRACE_PS) begin
        steps_this_excursion++;
        if (steps_this_excursion > 1)
          flag("band_step", $realtime, $sformatf("tracking band step %0d of one excursion, to A %0d B %0d, VCA %0.4f V, VCB %0.4f V, %s the window",
                                                 steps_this_excursion, gray_to_binary(band_a), gray_to_binary(band_b),
                                                 vca, vcb, vc_inside ? "inside" : "outside"));
      end
    end
    bands_before = {band_a, band_b};
  end

  // UP and DN stay under half a period for a while after a clear release
  // or a restart of the leaves. The watch sleeps between windows, so it
  // costs nothing in steady tracking.
  event window_start;
  logic window_timer = 1'b0;
  real  window_end_ps = -1.0;
  real  up_rise_ps, dn_rise_ps;
  logic up_before, dn_before, up_pumped, dn_pumped;

  always @(negedge clear or sense.restarted) begin
    window_end_ps = $realtime + WATCH_PS;
    window_timer <= #(WATCH_PS) ~window_timer;
    -> window_start;
  end

  task automatic check_pulse(real rise_ps, logic pumped, string name);
    real width;
    width = $realtime - rise_ps;
    if (pumped && width > HALF_PERIOD_PS)
      flag("pulse_width", $realtime, $sformatf("%s pulse of %0.1f ps with the pump on, within %0.1f ns of a release or wake",
                                    name, width, WATCH_PS / 1000.0));
  endtask

  always begin
    @(window_start);
    up_before = up;
    dn_before = dn;
    up_rise_ps = sense.fall_a_ps;
    dn_rise_ps = sense.fall_b_ps;
    up_pumped = up && pump_en;
    dn_pumped = dn && pump_en;
    while ($realtime < window_end_ps) begin
      @(up or dn or pump_en or window_timer);
      if (up && !up_before) begin
        up_rise_ps = $realtime;
        up_pumped = 1'b0;
      end
      if (dn && !dn_before) begin
        dn_rise_ps = $realtime;
        dn_pumped = 1'b0;
      end
      if (up && pump_en) up_pumped = 1'b1;
      if (dn && pump_en) dn_pumped = 1'b1;
      if (!up && up_before) check_pulse(up_rise_ps, up_pumped, "UP");
      if (!dn && dn_before) check_pulse(dn_rise_ps, dn_pumped, "DN");
      up_before = up;
      dn_before = dn;
    end
    if (up) check_pulse(up_rise_ps, up_pumped, "UP");
    if (dn) check_pulse(dn_rise_ps, dn_pumped, "DN");
  end

endmodule
