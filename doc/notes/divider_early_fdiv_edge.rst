Divider's fdiv edge out of reset
================================

The first cut of the ring-start measurement for the loop model failed at typical and fast with "the first fdiv edge follows 0 clk edges, not 1 to 8". The block run (the VCO with its divider and clk load, vctrl at 0 V, en through a kit buffer) showed fdiv rising 2.2 ns (typical) and 1.4 ns (fast) after en, before the ring's first clk edge, and falling again on that first edge. The next fdiv edge followed the fifth clk edge.

The TSPC divider comes out of reset in the high half of its count with its output high. The PFD takes that as an fdiv edge, so in the transistor loop the first dn pulse starts about 2 ns after en, well before the first ref edge, and runs until it.

The measurement keeps that early edge, and requires the next fdiv edge to follow five to eight clk edges, which is the high half of a divide by 8. The model's divider raises fdiv at the measured delay after en and starts its count so that the first clk edge lowers fdiv and the fifth raises it again, as in the circuit. pytest cases cover both the measurement and the model's early edge.
