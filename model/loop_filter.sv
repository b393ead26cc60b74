// Second-order loop filter (R1 in series with C1, C2 across), updated exactly between events.
`timescale 1ns / 1fs

module loop_filter #(
  parameter real STEP_NS = 0.1  // publishes vctrl to the VCO this often
) (
  input logic en,
  input real current,  // A, held constant between events
  output real vctrl = 0.0  // across C2
);
  import loop_parameters::*;

  real zero_v = 0.0;  // across C1
  real held_a = 0.0;
  real last_s = 0.0;

  // EXACT UPDATE
  // With constant current the total charge rises linearly, and the difference across R1 relaxes
  // to I R1 C1 / (C1 + C2) with tau = R1 C1 C2 / (C1 + C2).
  task automatic advance;
    real now_s, elapsed, total, tau, difference, settled;
    now_s = $realtime * 1e-9;
    elapsed = now_s - last_s;
    last_s = now_s;
    if (!en || elapsed <= 0) return;
    total = c1_f * zero_v + c2_f * vctrl + held_a * elapsed;
    tau = r1_ohm * c1_f * c2_f / (c1_f + c2_f);
    settled = held_a * r1_ohm * c1_f / (c1_f + c2_f);
    difference = settled + (vctrl - zero_v - settled) * $exp(-elapsed / tau);
    zero_v = (total - c2_f * difference) / (c1_f + c2_f);
    vctrl = zero_v + difference;
  endtask

  initial begin
    wait (loaded);
    zero_v = start_vctrl_v;
    vctrl = zero_v;
    last_s = $realtime * 1e-9;
  end

  always @(current) if (loaded) begin
    advance();
    held_a = current;
  end

  always #(STEP_NS) if (loaded) advance();

  // DISCHARGE
  // Both nodes hold start_vctrl_v from time zero until en first falls
  always @(en) begin
    last_s = $realtime * 1e-9;
    if (!en) begin
      zero_v = 0.0;
      vctrl = 0.0;
    end
  end
endmodule
