VCO supply pushing
==================

The VCO's control leg is a PMOS whose gate is at vctrl and whose source reaches the supply through its rppd. The filter holds vctrl against ground, so a step of the supply at a fixed control voltage is a step of the leg's gate drive, and the VCO moves by about its own gain. We record that pushing for the datasheet. It is no row of the specification and is not run in CI.

Bench
-----

``bench/vco_pushing.py`` is a command bench of the records configuration (``records/angleclock.toml``), which has the sign-off corners and no rows, so CI does not run it. It finds the corner's lock voltage with the same search as the relock bench (``angleclock.vlock.lock_voltage``, three coarse and three fine VCO points). It then holds vctrl there through the bench's 1 kOhm rppd source and runs the VCO with its divider and loop loads for 0.4 us at each of three supplies: the corner's own, 5% below it and 5% above it. The VCO, its enable buffer and the divider share the stepped supply, and the load cells stay on the corner's supply. The frequency of clk is read over the last 0.25 us of each step at half that step's supply. ``pushing_mhz_per_v`` is the least-squares slope of frequency against supply over the three points.

Note that 5% above the fast corner's 1.32 V is 1.386 V, outside the specification's supply range. We keep the same relative step at every corner so that the three slopes compare.

Results
-------

Each corner was run once with ``signoff sim signoff/angleclock.toml vco_pushing --corner CORNER -j 1 --out build/push_CORNER``, on a copy of the working tree of commit f758906 with this bench added to the models configuration (it has since moved to the records configuration unchanged, and ``make vco-pushing`` runs all three there), with the extracted VCO. Each run took about 3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - Supply (V)
     - f at -5% (MHz)
     - f at supply (MHz)
     - f at +5% (MHz)
     - Pushing (MHz/V)
   * - typical (tt, 27 C)
     - 0.6799
     - 1.20
     - 53.587
     - 64.015
     - 75.513
     - 182.7
   * - slow (ss, -40 C, wcs)
     - 0.3544
     - 1.08
     - 51.169
     - 63.996
     - 77.516
     - 244.0
   * - fast (ff, 105 C, bcs)
     - 0.9114
     - 1.32
     - 56.224
     - 64.002
     - 73.867
     - 133.7

Frequency rises with the supply at every corner, and the pushing is close to the VCO's own gain at the lock point (152.9 MHz/V at typical from vco_tune, the figure that the filter was sized for). A 5% supply step moves the open-loop VCO by 12 to 21% at the lock point. The loop removes such a step at its natural frequency of 250 kHz, so a supply that moves faster than that reaches the clock as phase error. We have not run the closed loop with a supply step.
