Divider failed at low input frequency when hot
==============================================

At ff, 1.32 V and 105 C the first-cut divider divided by 4 for inputs of 8 to 14 MHz and failed outright at 5 MHz, so the VCO floor of 20 MHz had almost no margin.

Cause: the TSPC stages hold their low nodes dynamically. PMOS leakage lifted a floating low node until the next stage's NMOS conducted, since the NMOS threshold is only about 0.1 V at that corner.

Fix: a weak keeper on each stage output, and L = 0.3 um on the first-latch PMOS to cut its leakage. The divider then divided by exactly 8 from 5 MHz to 1 GHz at typical, slow, fast, ff 1.32 V -40 C and ss 1.08 V 105 C with bcs passives (block testbench ``bench/blocks/divider.sp``, run by hand at those five conditions).
