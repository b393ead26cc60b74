// Real-number model of the ANGLECLOCK loop, parameters read from +model_params=PATH.
`timescale 1ns / 1fs

module pll_loop (
  input logic en,
  input logic ref_clk,
  output logic clk,
  output logic fdiv
);
  import loop_parameters::*;

  logic up, dn;
  real current, vctrl;
  string path;

  initial begin
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "pll_loop: no +model_params=PATH");
    load(path);
  end

  pfd detector (.en(en), .ref_clk(ref_clk), .fb(fdiv), .up(up), .dn(dn));

  // The VCO gain is negative, so up (ref leads) drives the sink and dn the source
  pump charge_pump (.en(en), .charge(dn), .discharge(up), .vctrl(vctrl), .current(current));

  loop_filter filter (.en(en), .current(current), .vctrl(vctrl));
  vco oscillator (.en(en), .vctrl(vctrl), .clk(clk));
  divider divide_by_8 (.en(en), .clk(clk), .out(fdiv));
endmodule
