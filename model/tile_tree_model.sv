`timescale 1ps/1fs

module tile_tree_model #(
  parameter bit TREE_B = 1'b0
) (
  input  logic in,
  output logic leaf,
  input  real  temp,
  input  real  supply
);
  import abaskew_params::*;

  real delay_ps;

  // delay = tree(T) + tree_vdd(T) (supply - vdd)
  task automatic update();
    load();
    delay_ps = at(TREE_B ? abaskew_params::TREE_B : TREE_A, temp) + at(TREE_VDD, temp) * (supply - vdd);
  endtask

  initial begin
    leaf = 1'b0;
    update();
  end

  // again once every time-zero assignment has arrived
  initial #0.001 update();
  always @(temp or supply) update();

  always @(in) leaf <= #(delay_ps) in;

endmodule
