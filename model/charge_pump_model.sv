`timescale 1ps/1fs

module charge_pump_model #(
  parameter real PRESET_TAU_PS = 250.0,
  // Design constant, not fitted. The common-mode loop takes its error current
  // from the sink bias, so it acts only while a pulse is on: 950 ps of pulse
  // time is the 6.8 ns time constant of bench pump at lock at tt (35 ps a
  // cycle). The model settles the common mode on vmid, where bench pump gives
  // -7.5 mV at lock at tt.
  parameter real CM_TAU_PS = 950.0,
  parameter real TICK_PS = 1000.0
) (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] trim,
  input  logic [5:0] balance,
  input  logic       cal,
  input  logic       pump_en,
  input  logic       preset,
  input  logic       bias_on,
  input  real        vmid,
  input  real        temp,
  output real        vca,
  output real        vcb
);
  import abaskew_params::*;

  real s0, s1, cal_ratio, mismatch, balance_step, leak_per_ps, cap_ratio;

  // this die's own offset, ps of UP-equivalent width per update at equal
  // pulses, set by the testbench (zero on the nominal die)
  real offset_ps = 0.0;

  // inputs held since the last update
  logic       held_up = 1'b0;
  logic       held_dn = 1'b0;
  logic       held_on = 1'b0;
  logic       held_preset = 1'b0;
  logic       held_cal = 1'b0;
  real        held_dn_gain = 1.0;
  real        last_ps = 0.0;

  logic outside_compliance = 1'b0;

  task automatic update();
    load();
    s0 = at(PUMP_S0, temp);
    s1 = at(PUMP_S1, temp);
    cal_ratio = at(PUMP_CAL, temp);
    mismatch = at(PUMP_MISMATCH, temp);
    balance_step = at(PUMP_BALANCE, temp);
    leak_per_ps = at(PUMP_LEAK, temp) / 1000.0;
    cap_ratio = at(CAP, temp);
  endtask

  // UP slope of VCA in V/ps, (s0 + s1 trim) times pump_cal with cal set,
  // since cal adds seven units of capacitance and keeps the current
  function automatic real slope_per_ps(logic [3:0] code, logic with_cal);
    return (s0 + s1 * code) * (with_cal ? cal_ratio : 1.0) / 1000.0;
  endfunction

  initial begin
    vca = 0.0;
    vcb = 0.0;
    update();
  end

  event step_now;
  real  held_slope = 0.0;
  real  dt, step, common, settle;

  // Each change of an input first integrates the interval that ends with it,
  // under the inputs held through that interval. The tick keeps VC current
  // for the monitor while no pulse moves it. The body is written inline,
  // because it runs several times a cycle.
  always @(up or dn or trim or balance or cal or pump_en or preset or bias_on or step_now) begin
    dt = $realtime - last_ps;
    if (dt > 0.0 && (held_preset || !held_on || held_up || held_dn)) begin
      if (held_preset) begin
        settle = $exp(-dt / PRESET_TAU_PS);
        vca = vmid + (vca - vmid) * settle;
        vcb = vmid + (vcb - vmid) * settle;
      end else if (held_on) begin
        // UP sinks from VCA and sources into VCB, DN the reverse
        step = held_slope * dt * (held_dn_gain * held_dn - held_up);
        vca = vca + step;
        vcb = vcb - step / cap_ratio;
        if (held_up || held_dn) begin
          common = (0.5 * (vca + vcb) - vmid) *
                   (1.0 - $exp(-dt * (held_cal ? cal_ratio : 1.0) / CM_TAU_PS));
          vca = vca - common;
          vcb = vcb - common;
        end
      end else begin
        vca = vca + leak_per_ps * (held_cal ? cal_ratio : 1.0) * dt;
        vcb = vcb + leak_per_ps * (held_cal ? cal_ratio : 1.0) * dt / cap_ratio;
      end
      if (vca < 0.0) vca = 0.0;
      if (vca > vdd) vca = vdd;
      if (vcb < 0.0) vcb = 0.0;
      if (vcb > vdd) vcb = vdd;
    end
    last_ps = $realtime;

    // the die's offset as one charge at the end of each UP pulse
    if (held_on && !held_preset && held_up && up !== 1'b1) begin
      vca = vca - held_slope * offset_ps;
      vcb = vcb + held_slope * offset_ps / cap_ratio;
    end

    // the added capacitance joins from vmid, and stays charged when cal falls
    if (!held_cal && cal === 1'b1) begin
      vca = vmid + (vca - vmid) * cal_ratio;
      vcb = vmid + (vcb - vmid) * cal_ratio;
    end

    held_up = up === 1'b1;
    held_dn = dn === 1'b1;
    held_on = pump_en === 1'b1 && bias_on === 1'b1;
    held_preset = preset === 1'b1;
    held_cal = cal === 1'b1;
    held_slope = (s0 + s1 * trim) * (held_cal ? cal_ratio : 1.0) / 1000.0;
    held_dn_gain = mismatch * (1.0 + balance_step * $signed(balance));

    // compliance, flagged once an excursion
    if (held_on && !held_preset &&
        (vca < compliance_low || vca > compliance_high || vcb < compliance_low || vcb > compliance_high)) begin
      if (!outside_compliance)
        flag("compliance", $realtime, $sformatf("VCA %0.4f V, VCB %0.4f V outside %0.3f to %0.3f V",
                                     vca, vcb, compliance_low, compliance_high));
      outside_compliance = 1'b1;
    end else begin
      outside_compliance = 1'b0;
    end
  end

  always #(TICK_PS) -> step_now;

  always @(temp) begin
    update();
    -> step_now;
  end

  // again once every time-zero assignment has arrived
  initial begin
    #0.001;
    update();
    -> step_now;
  end

  // start from given voltages, as the transistor bench does by initial condition
  task automatic set_voltages(real a, real b);
    vca = a;
    vcb = b;
    last_ps = $realtime;
  endtask

endmodule
