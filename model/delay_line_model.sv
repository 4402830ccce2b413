`timescale 1ps/1fs

module delay_line_model (
  input  logic       in,
  output logic       out,
  input  real        vc,
  input  logic [2:0] band,
  input  logic       run,
  input  logic       bias_on,
  input  real        temp,
  input  real        supply
);
  import abaskew_params::*;

  // the quadratic is used over the fitted window only and extended
  // along its end tangent, to keep the delay monotonic far from vmid
  localparam real FIT_SPAN_V = 0.15;

  real c0, c1, c2;
  real vmid_fit;
  real supply_ps;
  int  band_binary;

  logic gate = 1'b0;
  logic passing = 1'b0;

  task automatic update();
    load();
    band_binary = gray_to_binary(band);
    c0 = at(LINE_C0 + band_binary, temp);
    c1 = at(LINE_C1 + band_binary, temp);
    c2 = at(LINE_C2 + band_binary, temp);
    vmid_fit = at(BIAS_VMID, temp);
    supply_ps = at(LINE_VDD, temp) * (supply - vdd);
  endtask

  initial begin
    out = 1'b0;
    update();
  end

  // again once every time-zero assignment has arrived
  initial #0.001 update();
  always @(band or temp or supply) update();

  // d = c0 + c1 x + c2 x^2 + line_vdd (supply - vdd), x = VC - vmid(T)
  function automatic real delay_at(real v);
    real x, edge_x, d;
    x = v - vmid_fit;
    if (x > FIT_SPAN_V || x < -FIT_SPAN_V) begin
      edge_x = x > 0 ? FIT_SPAN_V : -FIT_SPAN_V;
      d = c0 + c1 * edge_x + c2 * edge_x * edge_x + (c1 + 2.0 * c2 * edge_x) * (x - edge_x);
    end else begin
      d = c0 + c1 * x + c2 * x * x;
    end
    d = d + supply_ps;
    return d > 1.0 ? d : 1.0;
  endfunction

  // delay slope magnitude in ps/V at a control voltage
  function automatic real gain_at(real v);
    real x;
    x = v - vmid_fit;
    if (x > FIT_SPAN_V) x = FIT_SPAN_V;
    if (x < -FIT_SPAN_V) x = -FIT_SPAN_V;
    return -(c1 + 2.0 * c2 * x);
  endfunction

  // run latch, transparent while the input clock is low
  always @(run)
    if (!in) gate = run;

  // Each edge takes the delay of the moment it enters. The law of delay_at
  // is written out inside the window, because a function call on every edge
  // costs more than the rest of the line. A pulse that entered through an
  // open gate always leaves whole.
  real delay_ps;
  real x;

  always @(posedge in) begin
    passing = gate && bias_on;
    if (passing) begin
      x = vc - vmid_fit;
      if (x > FIT_SPAN_V || x < -FIT_SPAN_V) delay_ps = delay_at(vc);
      else delay_ps = c0 + x * (c1 + c2 * x) + supply_ps;
      out <= #(delay_ps) 1'b1;
    end
  end

  always @(negedge in) begin
    gate = run;
    if (passing) begin
      x = vc - vmid_fit;
      if (x > FIT_SPAN_V || x < -FIT_SPAN_V) delay_ps = delay_at(vc);
      else delay_ps = c0 + x * (c1 + c2 * x) + supply_ps;
      out <= #(delay_ps) 1'b0;
    end
  end

endmodule
