`timescale 1ps/1fs

module run_retime_model #(
  parameter real CLOCK_TO_Q_PS = 45.0
) (
  input  logic clk,
  input  logic run,
  output logic run_q
);
  initial run_q = 1'b0;

  // One flop on the rising buffered clock. It wakes only when run moves,
  // and a move back before the edge is sampled as the flop would.
  always @(run) begin
    @(posedge clk);
    run_q <= #(CLOCK_TO_Q_PS) run;
  end

endmodule
