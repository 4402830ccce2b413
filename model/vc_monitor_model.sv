`timescale 1ps/1fs

module vc_monitor_model #(
  parameter real DECISION_PS = 40.0,
  // trip offsets in volts; a positive offset widens the window that the decision sees
  parameter real HIGH_OFFSET = 0.0,
  parameter real LOW_OFFSET = 0.0
) (
  input  logic clk,
  input  real  vca,
  input  real  vcb,
  input  real  vc_hi_ref,
  input  real  vc_lo_ref,
  output logic vc_high,
  output logic vc_low
);
  // this die's offsets, from the parameters unless the testbench sets them
  real high_offset = HIGH_OFFSET;
  real low_offset = LOW_OFFSET;

  initial begin
    vc_high = 1'b0;
    vc_low = 1'b0;
  end

  // vc_high: vca above its upper limit or vcb below its lower one; vc_low the reverse.
  // Both decide on the rising edge and hold until the next one.
  always @(posedge clk) begin
    vc_high <= #(DECISION_PS) (vca > vc_hi_ref + high_offset) || (vcb < vc_lo_ref - high_offset);
    vc_low <= #(DECISION_PS) (vca < vc_lo_ref - low_offset) || (vcb > vc_hi_ref + low_offset);
  end

endmodule
