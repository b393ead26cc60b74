VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C
===================================================================

With the floor resistor at 126 um (66 kOhm), ``vco_tune`` at the crossing ff_hot_low gave 51.74 MHz with control 0.25 V below the supply, against the specification's 56 MHz (record *Crossings*). Two currents add up there. The floor reference alone gave 48.45 MHz (f_min_mhz at the same crossing), and the control PMOS, whose threshold is lowest at ff and 105 C, still conducts with 0.25 V of source-gate voltage at a 1.08 V supply. The 20-seed spread at typical (sigma 3.5% of the mean) put about 1% of dice over the row at that crossing (*Design review*, case E5).

The fix lowers the floor current. The floor resistor is now 136 um (71 kOhm), which moves every point of the tuning curve near the supply down by about the same fraction. The control leg is untouched, so f at 0.2 V and the gain at the lock point stay close to their values.

At ff_hot_low, on commit 125b316, the nominal figure fell to 47.06 MHz and the worst of 20 seeds is 51.66 MHz, inside the 53 MHz that case E5 asks for (record *VCO mismatch spread*, section Crossing ff_hot_low).

On the final layout, with XMnm moved into the mirror row, the same 20 seeds fall on other devices and the worst is 53.21 MHz, 0.21 MHz over the 53 MHz asked (``make vco-mismatch-crossing`` on commit aba901f). The repair is listed as open in ``signoff/pending``.

A second length was tried on a scratch copy of commit a4c9493 with XRr at 142 um (74 kOhm), drawn by ``make layout`` (123.55 um wide in place of 117.95 um) and extracted by signoff, with no DRC or LVS run:

- ``signoff sim crossings/angleclock.toml vco_ends --corner ff_hot_low --samples 20``: worst seed 50.44 MHz, mean 45.33, sigma 2.35 MHz.
- ``signoff sim signoff/angleclock.toml vco_tune --corner slow``: floor 23.66 MHz against 22, lock at 0.349 V, 99 mV above the pump's 0.25 V edge.
- ``signoff sim signoff/angleclock.toml model --corner typical``: slope 189.72 MHz/V, 2.8% above the 184.50 MHz/V the filter is sized on, fn 254.34 kHz and damping 0.7195 with the present filter, lock_time_us 11.65.

This length meets the 53 MHz target with 2.56 MHz to spare. It is not in the design yet, because it needs the filter resized on its slope, DRC and LVS of the wider layout and a whole clean-clone run, which were not made.
