VCO ran four to thirteen times too fast
=======================================

The first VCO sizing left each ring node with only its gate and junction capacitance. In hand runs of the VCO alone at typical, the ring ran at 340 to 860 MHz over the control range and drew about 265 uA, far above the 64 MHz lock point and the 60 uA budget of the ring.

With minimum inverters the node capacitance is a few femtofarads, so the starving current of the control leg needs a much larger load to bring the stage delay to about 1.5 ns.

We placed a 19 fF cap_cmim (3.6 um square) on every ring node. The delay is then set by a capacitor that moves about 10% over the corners, instead of by transistor capacitance that moves more. The ring now runs at 178.6 MHz at vctrl = 0 and locks near 0.70 V at typical (``signoff sim signoff/angleclock.toml vco_tune --corner typical``, with the divider's input modelled as 5 fF at the time).
