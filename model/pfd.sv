// Three-state PFD of two resettable flip-flops with the measured reset delay.
`timescale 1ns / 1fs

module pfd (
  input logic en,
  input logic ref_clk,
  input logic fb,
  output logic up = 1'b0,
  output logic dn = 1'b0
);
  import loop_parameters::*;

  always @(posedge ref_clk) if (en) up <= 1'b1;
  always @(posedge fb) if (en) dn <= 1'b1;

  // AND RESET
  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(reset_delay_s * 1e9) 1'b0;
      dn <= #(reset_delay_s * 1e9) 1'b0;
    end

  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
  end
endmodule
