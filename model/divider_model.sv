`timescale 1ps/1fs

module divider_model (
  input  logic in,
  output logic clk_logic,
  input  real  temp
);
  import abaskew_params::*;

  real  delay_ps;
  int   count = 0;
  logic state = 1'b0;

  task automatic update();
    load();
    delay_ps = at(DIVIDER, temp);
  endtask

  initial begin
    clk_logic = 1'b0;
    update();
  end

  // again once every time-zero assignment has arrived
  initial #0.001 update();
  always @(temp) update();

  // toggles on every fourth rising input edge
  always @(posedge in) begin
    count++;
    if (count == 4) begin
      count = 0;
      state = ~state;
      clk_logic <= #(delay_ps) state;
    end
  end

endmodule
