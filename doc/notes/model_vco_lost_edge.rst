Loop model's VCO lost an edge on a coarse step
==============================================

With the model's VCO and filter stepped every 1 ns in place of 0.1 ns, the pytest case that runs a flat 80 MHz VCO read 68.8 MHz. Every few periods a rising clk edge was missing.

The VCO placed an edge only when the phase predicted for the end of a step crossed 0.5 or 1.0, and wrapped the phase at the start of the next step. At 80 MHz a step is 0.08 cycles, so the phase lands on 1.0 exactly every 12.5 steps. Rounding then left the prediction at 0.99999999999999900, so no rise was scheduled, while the phase accumulated at the next step came out at 1.00000000000000089 and was wrapped without one. At 0.1 ns the same coincidence was rarer but possible.

The VCO now keeps its phase unwrapped, with the cycle count of the next edge that is due. Every edge due within the coming step is placed at its crossing, and one that rounding left behind is made at once, so an edge can be late by a rounding error but never lost. The flat-VCO case passes again, and a test places the first clk and fdiv edges after a ring start to within 2 ps.
