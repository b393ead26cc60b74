VCO floor spread too wide with a gate-grounded floor leg
========================================================

The plan's floor leg was a PMOS with its gate held low and an rppd in its source, in parallel with the control leg. In hand runs of ``vco_tune`` at the three corners, its floor spread 2.6x (0.55x to 1.42x of typical), so the slow corner fell to 18.4 MHz, under the 20 MHz floor row, while the fast corner pushed f(VDD - 0.25 V) up against the 56 MHz row.

The leg's current is (VDD - Vsg)/R, which follows the supply, the PMOS threshold and the rppd corner together, and all three move the same way between the slow and the fast corner.

As the plan allows for a spread above 1.9x, the floor current now comes from a self-biased reference. An NMOS gate-source voltage across an rppd sets it, a PMOS mirror closes the loop, and a weak always-on device starts it. The floor spreads 1.5x (24.8 to 37.5 MHz, ``signoff sim signoff/angleclock.toml vco_tune`` at the three corners). The reference is self-biased, so its start-up is shown by ``vco_start`` with vctrl at the supply, where only the floor leg runs the ring (64.1 ns at typical, 92.1 ns at slow, 61.1 ns at fast, ``signoff sim signoff/angleclock.toml vco_start`` at each corner).
