`timescale 1ps/1fs

module vc_monitor_model #(
  parameter real DECISION_PS = 40.0
) (
  input  logic clk,
  input  real  vca,
  input  real  vc_hi_ref,
  input  real  vc_lo_ref,
  output logic vc_high,
  output logic vc_low
);
  initial begin
    vc_high = 1'b0;
    vc_low = 1'b0;
  end

  // both comparators decide on the rising edge and hold until the next one
  always @(posedge clk) begin
    vc_high <= #(DECISION_PS) (vca > vc_hi_ref);
    vc_low <= #(DECISION_PS) (vca < vc_lo_ref);
  end

endmodule
