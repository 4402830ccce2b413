`timescale 1ps/1fs

module replica_bias_model #(
  parameter real STARTUP_PS = 2000.0
) (
  input  logic enable,
  output logic bias_on,
  output real  vmid,
  output real  vc_hi_ref,
  output real  vc_lo_ref,
  input  real  temp
);
  import abaskew_params::*;

  int request = 0;
  int settled = 0;

  task automatic update();
    load();
    if (bias_on) begin
      vmid = at(BIAS_VMID, temp);
      vc_hi_ref = at(BIAS_HI, temp);
      vc_lo_ref = at(BIAS_LO, temp);
    end else begin
      vmid = 0.0;
      vc_hi_ref = 0.0;
      vc_lo_ref = 0.0;
    end
  endtask

  task automatic turn_on();
    bias_on = 1'b1;
    update();
  endtask

  // an enable already high at time zero counts as a finished power-up,
  // as the transistor loop starts from its power-up run
  initial begin
    bias_on = 1'b0;
    update();
    #0.001;
    if (enable === 1'b1) turn_on();
    update();
  end

  always @(temp) update();

  always @(enable) begin
    request++;
    if (enable !== 1'b1) begin
      bias_on = 1'b0;
      update();
    end else if ($realtime == 0) begin
      turn_on();
    end else begin
      settled <= #(STARTUP_PS) request;
    end
  end

  always @(settled)
    if (settled == request && enable === 1'b1) turn_on();

endmodule
