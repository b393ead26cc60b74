// Charge pump with its measured source and sink currents against control voltage.
`timescale 1ns / 1fs

module pump (
  input logic en,
  input logic charge,
  input logic discharge,
  input real vctrl,
  output real current  // into the filter, A
);
  import loop_parameters::*;

  always @(en or charge or discharge or vctrl)
    current = en ? (charge ? pump_source(vctrl) : 0.0) - (discharge ? pump_sink(vctrl) : 0.0) : 0.0;
endmodule
