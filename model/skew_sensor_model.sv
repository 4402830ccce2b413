`timescale 1ps/1fs

module skew_sensor_model (
  input  logic leaf_a,
  input  logic leaf_b,
  input  logic cmp_arm,
  input  logic gated,
  input  logic clear,
  output logic up,
  output logic dn,
  output logic lead,
  output logic outside,
  input  real  temp
);
  import abaskew_params::*;

  real reset_ps, offset_ps, window_a_ps, window_b_ps;

  // this die's balance offset beyond the fitted one, set by the testbench
  real die_offset_ps = 0.0;

  // The offset delays the output of one side, so that UP and DN are equal
  // and lead changes at t_b - t_a = offset. The windows are taken on the
  // leaf skew itself, as the fits measure them.
  real shift_a, shift_b;

  // detector state, kept between edges as the dynamic nodes keep it
  logic a_set = 1'b0;
  logic b_set = 1'b0;
  logic ready = 1'b0;
  logic hold_q = 1'b1;
  logic released = 1'b0;
  logic armed = 1'b0;
  logic arm_ready = 1'b0;
  real  fall_a_ps, fall_b_ps;

  // pending outputs, matched by number so that a reset cancels them
  int pair_id = 0;
  int reset_id = 0;
  int reset_due = 0;
  int up_due = -1;
  int dn_due = -1;

  // compared pairs and restarts after a quiet spell, read by the benches
  // and the model's assertions
  localparam real QUIET_PS = 1000.0;
  real  last_fall_a_ps = -1.0e12;
  event restarted;
  int   pairs = 0;
  real  last_skew_ps = 0.0;
  real  last_pair_ps = 0.0;
  event compared;

  // gated pair count
  int arms_seen = 0;
  int pairs_since_arm = 0;

  task automatic update();
    load();
    reset_ps = at(SENSOR_RESET, temp);
    offset_ps = at(SENSOR_OFFSET, temp) + die_offset_ps;
    window_a_ps = at(SENSOR_WINDOW_A, temp);
    window_b_ps = at(SENSOR_WINDOW_B, temp);
    shift_a = offset_ps > 0.0 ? offset_ps : 0.0;
    shift_b = offset_ps < 0.0 ? -offset_ps : 0.0;
  endtask

  initial begin
    up = 1'b0;
    dn = 1'b0;
    lead = 1'b0;
    outside = 1'b0;
    update();
  end

  // again once every time-zero assignment has arrived
  initial #0.001 update();
  always @(temp) update();

  task automatic reset_now();
    a_set = 1'b0;
    b_set = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    ready = 1'b0;
    pair_id++;
    reset_id++;
  endtask

  // ready recharges only while both leaves are high and reset is low
  task automatic recharge();
    if (leaf_a && leaf_b && released && !(a_set && b_set)) ready = 1'b1;
  endtask

  task automatic update_release();
    logic now_released;
    now_released = !(clear || hold_q);
    if (now_released === released) return;
    released = now_released;
    if (!released) begin
      // a finished pair still ends on its own reset delay
      if (!(a_set && b_set)) reset_now();
      ready = 1'b0;
      if (!cmp_arm) arm_ready = 1'b1;
    end else begin
      arm_ready = 1'b0;
      armed = 1'b0;
      recharge();
    end
  endtask

  // second edge of a pair, the reset following the later output by its delay
  task automatic compare();
    real skew, later_ps;
    skew = fall_b_ps - fall_a_ps;
    outside = skew > window_a_ps || skew < -window_b_ps;
    if (skew != offset_ps) lead = skew > offset_ps;
    pairs++;
    pairs_since_arm++;
    last_skew_ps = skew;
    last_pair_ps = $realtime;
    -> compared;
    later_ps = fall_a_ps + shift_a > fall_b_ps + shift_b ? fall_a_ps + shift_a : fall_b_ps + shift_b;
    reset_id++;
    reset_due <= #(later_ps + reset_ps - $realtime) reset_id;
  endtask

  // Retime flop on both leaves low, clocked once when both fall in the same
  // time step. Its output follows by RETIME_PS, so such a pair is set before
  // the release can fall. Only a change of hold is scheduled.
  localparam real RETIME_PS = 25.0;
  int retime_id = 0;
  int retime_due = 0;
  logic retime_value = 1'b1;

  task automatic retime();
    retime_id++;
    retime_value = clear || (gated && !armed);
    retime_due <= #(RETIME_PS) retime_id;
  endtask

  always @(retime_due)
    if (retime_due == retime_id) begin
      hold_q = retime_value;
      update_release();
    end

  // falling leaf edges, the first of a pair setting lead at once
  real both_low_ps = -1.0e12;

  always @(negedge leaf_a) begin
    if ($realtime - last_fall_a_ps > QUIET_PS) -> restarted;
    last_fall_a_ps = $realtime;
    if (ready && !a_set) begin
      a_set = 1'b1;
      fall_a_ps = $realtime;
      if (shift_a == 0.0) up = 1'b1;
      else up_due <= #(shift_a) pair_id;
      if (b_set) compare();
      else lead = 1'b1;
    end
    if (!leaf_b && both_low_ps != $realtime) begin
      both_low_ps = $realtime;
      if ((clear || (gated && !armed)) !== hold_q) retime();
    end
  end

  always @(negedge leaf_b) begin
    if (ready && !b_set) begin
      b_set = 1'b1;
      fall_b_ps = $realtime;
      if (shift_b == 0.0) dn = 1'b1;
      else dn_due <= #(shift_b) pair_id;
      if (a_set) compare();
      else lead = 1'b0;
    end
    if (!leaf_a && both_low_ps != $realtime) begin
      both_low_ps = $realtime;
      if ((clear || (gated && !armed)) !== hold_q) retime();
    end
  end

  // rising leaf edges recharge, and an edge still unpaired is outside
  always @(posedge leaf_a or posedge leaf_b) begin
    if (leaf_a && leaf_b && released && !(a_set && b_set)) ready = 1'b1;
    if (a_set && !b_set && $realtime - fall_a_ps > window_a_ps) outside = 1'b1;
    if (b_set && !a_set && $realtime - fall_b_ps > window_b_ps) outside = 1'b1;
  end

  always @(up_due) if (up_due == pair_id && a_set) up = 1'b1;
  always @(dn_due) if (dn_due == pair_id && b_set) dn = 1'b1;

  always @(reset_due)
    if (reset_due == reset_id && a_set && b_set) begin
      a_set = 1'b0;
      b_set = 1'b0;
      up = 1'b0;
      dn = 1'b0;
      ready = 1'b0;
      pair_id++;
    end

  // clear acts at once, its release waits for the retime flop
  always @(clear) begin
    update_release();
    arms_seen = 0;
  end

  // arm, set by a rising cmp_arm and cleared while the detector is released
  always @(cmp_arm)
    if (!cmp_arm && !released) arm_ready = 1'b1;

  always @(posedge cmp_arm) begin
    if (gated && !clear) begin
      if (arms_seen >= 2 && pairs_since_arm != 1)
        flag("gated_pairs", $realtime, $sformatf("%0d falling-edge pairs compared for one cmp_arm", pairs_since_arm));
      arms_seen++;
    end
    pairs_since_arm = 0;
    if (arm_ready && !released) armed = 1'b1;
  end

  always @(gated) arms_seen = 0;

  // a detector left with UP set, as a line stopped between the two edges
  // of a pair would leave it. Reset wins while it is asserted.
  task automatic leave_stale_up(output bit kept);
    kept = 1'b0;
    if (!released || a_set) return;
    ready = 1'b1;
    a_set = 1'b1;
    fall_a_ps = $realtime;
    up = 1'b1;
    lead = 1'b1;
    kept = 1'b1;
  endtask

endmodule
