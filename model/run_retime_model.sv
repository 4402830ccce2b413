`timescale 1ps/1fs

module run_retime_model #(
  parameter real CLOCK_TO_Q_PS = 15.0
) (
  input  logic clk,
  input  logic run,
  output logic run_q
);
  logic sampled = 1'b0;

  initial run_q = 1'b0;

  // one flop on the rising buffered clock, scheduled only when it changes
  always @(posedge clk)
    if (run !== sampled) begin
      sampled = run;
      run_q <= #(CLOCK_TO_Q_PS) run;
    end

endmodule
