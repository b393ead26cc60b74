// Second-order loop filter (R1 in series with C1, C2 across), updated exactly between events.
`timescale 1ns / 1fs

module loop_filter #(
  parameter real STEP_NS = 1.0  // publishes vctrl to the VCO this often
) (
  input logic en,
  input real current,  // A, held constant between events
  output real vctrl = 0.0  // across C2
);
  import loop_parameters::*;

  real zero_v = 0.0;  // across C1
  real held_a = 0.0;
  real last_s = 0.0;
  bit discharging = 1'b0;  // en low, after its first fall

  // EXACT UPDATE
  // With constant current the total charge rises linearly, and the difference across R1 relaxes
  // to I R1 C1 / (C1 + C2) with tau = R1 C1 C2 / (C1 + C2).
  task advance;
    real now_s, elapsed, total, tau, difference, settled;
    now_s = $realtime * 1e-9;
    elapsed = now_s - last_s;
    last_s = now_s;
    if (elapsed <= 0) return;
    if (discharging) begin
      zero_v = c1_discharge_s > 0 ? zero_v * $exp(-elapsed / c1_discharge_s) : 0.0;
      vctrl = c2_discharge_s > 0 ? vctrl * $exp(-elapsed / c2_discharge_s) : 0.0;
      return;
    end
    if (!en) return;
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
  // Both nodes hold start_vctrl_v from time zero until en first falls. While en is low each node
  // decays with its own measured time constant, which the circuit's switches set.
  always @(en) begin
    advance();
    discharging = !en;
  end
endmodule
