// VCO as a phase accumulator over its measured frequency against control voltage.
`timescale 1ns / 1fs

module vco #(
  parameter real STEP_NS = 0.1
) (
  input logic en,
  input real vctrl,
  output logic clk
);
  import loop_parameters::*;

  real phase = 0.5;  // cycles, within [0, 1); clk is high in the first half
  real frequency = 0.0;  // Hz over the coming step
  real last_s = 0.0;
  real end_phase;
  logic running = 1'b0;  // the ring's output, gated by en

  // An edge scheduled just before en falls still lands, so the gate holds clk low
  assign clk = en && running;

  initial begin
    wait (loaded);
    phase = start_phase;
    frequency = vco_frequency(start_vctrl_v);
  end

  // PHASE STEP
  // The frequency of each step is taken at its start, and an edge inside the step is placed
  // at its exact crossing.
  always #(STEP_NS) if (loaded && en) begin
    phase = phase + frequency * ($realtime * 1e-9 - last_s);
    if (phase >= 1.0) phase = phase - $floor(phase);
    last_s = $realtime * 1e-9;
    frequency = vco_frequency(vctrl);
    end_phase = phase + frequency * STEP_NS * 1e-9;
    if (phase < 0.5 && end_phase >= 0.5) running <= #((0.5 - phase) / frequency * 1e9) 1'b0;
    if (end_phase >= 1.0) running <= #((1.0 - phase) / frequency * 1e9) 1'b1;
  end

  always @(en) begin
    last_s = $realtime * 1e-9;
    running = 1'b0;
    if (!en) phase = 0.5;
  end
endmodule
