// Divide by 8 of three toggle stages, set to its measured start state while disabled.
`timescale 1ns / 1fs

module divider (
  input logic en,
  input logic clk,
  output logic out = 1'b0
);
  import loop_parameters::*;

  logic [2:0] count = 3'd0;

  initial begin
    wait (loaded);
    count = start_count[2:0];
  end

  // out rises only from 3 to 4, so a start count of 4 to 7 gives no edge at time zero
  always @(posedge clk) if (en) begin
    count <= count + 3'd1;
    if (count == 3'd3) out <= 1'b1;
    if (count == 3'd7) out <= 1'b0;
  end

  // OUT OF RESET HIGH
  // The TSPC divider can leave reset with its output high, which the PFD takes as an fdiv edge
  always @(posedge en) begin
    wait (loaded);
    if (first_fdiv_edge_s == 0 && divider_early_rise_s >= 0) out <= #(divider_early_rise_s * 1e9) 1'b1;
  end

  always @(negedge en) begin
    count <= start_count[2:0];
    out <= 1'b0;
  end
endmodule
