// VCO as a phase accumulator over its measured frequency against control voltage.
`timescale 1ns / 1fs

module vco #(
  parameter real STEP_NS = 1.0
) (
  input logic en,
  input real vctrl,
  output logic clk
);
  import loop_parameters::*;

  // clk rises at every whole number of cycles and falls half a cycle later
  real cycles = 0.5;  // phase since the start, unwrapped
  real next_edge = 1.0;  // cycles at which the next edge is due
  real frequency = 0.0;  // Hz over the coming step
  real last_s = 0.0;
  logic running = 1'b0;  // the ring's output, gated by en
  bit started = 1'b0;  // the ring has made its first edge since en rose
  int enables = 0;

  // An edge scheduled just before en falls still lands, so the gate holds clk low
  assign clk = en && running;

  initial begin
    wait (loaded);
    cycles = start_phase;
    next_edge = start_phase < 0.5 ? 0.5 : 1.0;
    frequency = vco_frequency(start_vctrl_v);
    if (first_fdiv_edge_s > 0) started = 1'b1;
  end

  // RING START
  // From en the ring is held for its measured start delay and then makes a rising edge. A start
  // pending from an earlier enable is dropped.
  task automatic release_ring(input int enable);
    #(vco_start_delay_s * 1e9);
    if (en && enable == enables) begin
      cycles = 0.0;
      next_edge = 0.5;
      last_s = $realtime * 1e-9;
      frequency = vco_frequency(vctrl);
      running = 1'b1;
      started = 1'b1;
    end
  endtask

  always @(posedge en) begin
    wait (loaded);
    enables++;
    if (first_fdiv_edge_s == 0)
      fork
        release_ring(enables);
      join_none
    else started = 1'b1;
  end

  // PHASE STEP
  // The frequency of each step is taken at its start. Every edge due within the step is placed
  // at its exact crossing, and one that rounding left behind is made at once.
  always #(STEP_NS) if (loaded && en && started) begin
    cycles = cycles + frequency * ($realtime * 1e-9 - last_s);
    last_s = $realtime * 1e-9;
    frequency = vco_frequency(vctrl);
    while (next_edge <= cycles + frequency * STEP_NS * 1e-9) begin
      if (next_edge - $floor(next_edge) == 0.0)
        running <= #(next_edge > cycles ? (next_edge - cycles) / frequency * 1e9 : 0.0) 1'b1;
      else
        running <= #(next_edge > cycles ? (next_edge - cycles) / frequency * 1e9 : 0.0) 1'b0;
      next_edge = next_edge + 0.5;
    end
  end

  always @(en) begin
    last_s = $realtime * 1e-9;
    running = 1'b0;
    if (!en) begin
      cycles = 0.5;
      next_edge = 1.0;
      started = 1'b0;
    end
  end
endmodule
