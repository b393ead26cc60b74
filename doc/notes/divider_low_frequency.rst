Divider failed at low input frequency when hot
==============================================

At ff, 1.32 V and 105 C the first-cut divider divided by 4 for inputs of 8 to 14 MHz and failed outright at 5 MHz, so the VCO floor of 20 MHz had almost no margin. This was seen in hand runs of the block testbench ``bench/blocks/divider.sp`` on that first cut, with the corner's models and temperature added to a scratch copy.

The TSPC stages hold their low nodes dynamically. PMOS leakage lifted a floating low node until the next stage's NMOS conducted, since the NMOS threshold is only about 0.1 V at that corner.

We added a weak keeper on each stage output and gave the first-latch PMOS L = 0.3 um to cut its leakage. In the same kind of hand run, the divider then divided by 8 with full swing at 5, 10, 20, 64, 260, 390, 600 and 1000 MHz at typical, slow, fast, ff 1.32 V -40 C and ss 1.08 V 105 C with bcs passives. ``signoff sim signoff/angleclock.toml divider_block --corner fast`` reruns the testbench at a sign-off corner.
