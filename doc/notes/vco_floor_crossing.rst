VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C
===================================================================

With the floor resistor at 126 um (66 kOhm), ``vco_tune`` at the crossing ff_hot_low gave 51.74 MHz with control 0.25 V below the supply, against the specification's 56 MHz (record *Crossings*). Two currents add up there. The floor reference alone gave 48.45 MHz (f_min_mhz at the same crossing), and the control PMOS, whose threshold is lowest at ff and 105 C, still conducts with 0.25 V of source-gate voltage at a 1.08 V supply. The 20-seed spread at typical (sigma 3.5% of the mean) put about 1% of dice over the row at that crossing (*Design review*, case E5).

The fix lowers the floor current. The floor resistor is now 136 um (71 kOhm), which moves every point of the tuning curve near the supply down by about the same fraction. The control leg is untouched, so f at 0.2 V and the gain at the lock point stay close to their values.

At ff_hot_low, on commit 125b316, the nominal figure fell to 47.06 MHz and the worst of 20 seeds is 51.66 MHz, inside the 53 MHz that case E5 asks for (record *VCO mismatch spread*, section Crossing ff_hot_low).

On the final layout, with XMnm moved into the mirror row, the same 20 seeds fall on other devices and the worst is 53.21 MHz, 0.21 MHz over the 53 MHz asked (``make vco-mismatch-crossing`` on commit aba901f). The repair is listed as open in ``signoff/pending``.

Two more lengths were run on the final layout's mirror row, each drawn by ``make layout`` (123.55 um wide in place of 117.95 um) and extracted by signoff, with the loop filter resized on each length's own slope at the typical lock point:

.. list-table::
   :header-rows: 1

   * - XRr
     - Worst of 20 seeds at ff_hot_low (MHz)
     - Slow floor (MHz)
     - Slow lock point (V)
     - Typical slope (MHz/V)
     - Filter C1 (pF)
     - Model lock time at typical (us)
   * - 142 um (72 kOhm)
     - 50.437
     - 23.66
     - 0.348
     - 189.72
     - 144.2
     - 12.30
   * - 139 um (71 kOhm)
     - 51.552
     - 24.03
     - 0.350
     - 187.60
     - 142.6
     - 11.04

Both meet the 53 MHz target. At 142 um the model's lock time at typical came out 0.30 us over the 12 us stretch row, while the same filter at 139 um gave the same 12.30 us and 139 um with its own smaller filter 11.04 us, so the worst start phase's last exit from the 0.5% band moves by about 1.2 us between two filters 1.1% apart. The design takes 139 um. The runs:

- ``signoff sim crossings/angleclock.toml vco_ends --corner ff_hot_low --samples 20`` for each length, at 142 um on the working tree after commit e13e16b and at 139 um on a scratch copy of the files of commit 065f61e (record *VCO mismatch spread*, section With the 139 um floor resistor).
- ``signoff sim signoff/angleclock.toml model --corner CORNER`` at typical on the scratch copy and at slow and fast on commit 065f61e: lock_time_us 11.04, 12.70 and 9.76, vlock_v 0.6587, 0.3498 and 0.8828, the slow lock point 100 mV above the pump's 0.25 V edge.
- ``signoff sim signoff/angleclock.toml vco_tune --corner slow`` for the slow floor.
- ``signoff run signoff/vco.toml`` for DRC, LVS, the VCO configuration's row and its layout fault.
