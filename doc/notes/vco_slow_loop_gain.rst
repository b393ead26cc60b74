Slow corner's loop gain below the phase-margin plan
===================================================

The plan holds q = Icp \|Kvco\| R1^2 C1 / N between 0.85 and 1.5 of typical at every corner. On the first cut the slow corner reached 0.66 (``python3 sizing/corners.py`` on ``signoff sim signoff/angleclock.toml vco_tune`` and ``pump_sweep`` at the three corners), and its relock took 3.70 us against the 4 us row, which leaves no room for the extracted VCO.

The plan expected \|Kvco\| at the slow lock point to be close to typical. It was 0.75 of typical (126 against 169 MHz/V). A current-starved stage hands over to the next one only after its node has moved by about a threshold, and Vtn + \|Vtp\| is about 0.2 V larger at the slow corner, so the ring needs about 1.5 times the typical mirror current for 64 MHz. The degenerated control leg gives nearly the same dI/dV at every corner, so the ring's smaller df/dI carries straight into \|Kvco\|. With the pump at 0.68 of typical and R1^2 C1 at 1.30, q falls to 0.66.

The fix moves the control leg towards its weak-inversion gm, which is largest at the slow corner, and raises the floor so that the typical and fast lock points sit nearer the knee. Rc went from 28 um to 8 um (4.2 kOhm), the control PMOS from 8 um by 0.5 um to 8 um by 2 um, and the floor resistor from 165 um to 126 um. Hand runs of the ``vco_tune`` deck on the first-cut ring with these sizes gave q = 0.95 at the slow corner (record *Loop gain at the corners*).

The sizes were then taken into ``spice/vco.spice`` and the VCO was drawn again and extracted. With the extracted VCO, ``vco_tune`` at typical read \|Kvco\| = 152.9 MHz/V at 0.683 V, so the filter was resized by the Holladay procedure for that gain (R1 7.75 kOhm, C1 116.2 pF, C2 11.6 pF). The slow corner's \|Kvco\| then reads 162.9 MHz/V at 0.354 V, above typical. Relock settled in 3.08 us at the slow corner and 2.33 us at typical in runs of ``signoff sim signoff/angleclock.toml relock`` on that tree. The sign-off run's figures are in the datasheet.
