VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C
===================================================================

With the floor resistor at 126 um (66 kOhm), ``vco_tune`` at the crossing ff_hot_low gave 51.74 MHz with control 0.25 V below the supply, against the specification's 56 MHz (record *Crossings*). Two currents add up there. The floor reference alone gave 48.45 MHz (f_min_mhz at the same crossing), and the control PMOS, whose threshold is lowest at ff and 105 C, still conducts with 0.25 V of source-gate voltage at a 1.08 V supply. The 20-seed spread at typical (sigma 3.5% of the mean) put about 1% of dice over the row at that crossing (*Design review*, case E5).

The fix lowers the floor current. The floor resistor is now 136 um (71 kOhm), which moves every point of the tuning curve near the supply down by about the same fraction. The control leg is untouched, so f at 0.2 V and the gain at the lock point stay close to their values.

At ff_hot_low, on commit 125b316, the nominal figure fell to 47.06 MHz and the worst of 20 seeds is 51.66 MHz, inside the 53 MHz that case E5 asks for (record *VCO mismatch spread*, section Crossing ff_hot_low).
