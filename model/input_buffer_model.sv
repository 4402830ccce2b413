`timescale 1ps/1fs

module input_buffer_model (
  input  logic in,
  output logic out_a,
  output logic out_b,
  output logic out_div,
  input  real  temp
);
  import abaskew_params::*;

  real  delay_ps;
  logic out = 1'b0;

  task automatic update();
    load();
    delay_ps = at(BUFFER, temp);
  endtask

  initial update();

  // again once every time-zero assignment has arrived
  initial #0.001 update();
  always @(temp) update();

  always @(in) out <= #(delay_ps) in;

  // three matched drivers from one node
  assign out_a = out;
  assign out_b = out;
  assign out_div = out;

endmodule
