Pump charge injection at switch edges
=====================================

The first-cut pump put about 17 fC of net charge into vctrl at every switch edge. The offset testbench read +15.9 fC at zero skew, which is a static phase offset of +0.72 ns at typical.

In that pump each switch was placed between its cascoded mirror and out, and it was open while idle. The switched cascode drain (psrc or nsnk) then ran to its rail, and when the switch closed, the charge on that node was shared into out. The edge also kicked the mirror gates, so a short pulse delivered more than its nominal charge.

Two changes made it no better and were reverted:

- switching at the source end of the mirrors instead of the drain end;
- 1 pF of decoupling on the mirror gates.

Current steering
----------------

Both sources now run all the time. Each side has a copy of its output switch (xpswd, xnswd) into a node called dummy, driven from the opposite phase (chargeb, dischargeb), so the current goes to dummy while the side is idle and to out during a pulse. A five-transistor unity-gain follower (xftail, xfinp, xfinm, xfmd, xfmo) with 0.5 pF on dummy (xcdummy) holds dummy at out. psrc and nsnk therefore stay at the voltage they take in a pulse, and closing a switch moves no charge into out.

The static phase offset with control held at each corner's lock value is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (ns)
     - Run
   * - typical
     - -0.017
     - scratch copy of the offset testbench
   * - slow
     - -0.054
     - scratch copy of the offset testbench
   * - fast
     - -0.026
     - ``signoff sim signoff/angleclock.toml offset --corner fast --samples 0``

Twenty mismatch samples at typical, also from a scratch copy of the offset testbench, spanned -0.061 to +0.018 ns with a sigma of 0.022 ns. The scratch runs are not kept in the project. ``signoff run`` repeats the offset row over its 20 fixed-seed mismatch samples at typical.

Two further failures were met while the change was made, in scratch runs, and fixed:

- Halving the NMOS-to-PMOS leg to 2.5 uA made the source current 12% low. The leg stays at 1x.
- A quarter-current cascode bias leg with a 0.5u/2u diode lifted ncas by 7 to 14 mV and put the sink 3% (typical) to 9% (slow) above the source. A 0.6u/2u diode fixed it, and the sink now runs 2.5% below the source at typical (see *Pump sweep*).

The pump's running supply rose from 11.3 to 27.0 uA at typical, because both sources now run all the time and the follower takes 2.5 uA. The 27.0 uA is the pump_supply_ua figure of ``signoff sim signoff/angleclock.toml pfd_block --corner typical`` on commit 1c8a062.

Follower stability
------------------

This section describes the follower as it was first built, with 2.5 uA tails. Its tails now take 10 uA, and its figures at both ends of the pump's range are in the note *Pump follower out of range at the top of the pump's range*.

The follower is a single stage with its dominant pole at dummy. The pump_follower testbench shows its stability in the time domain on the closed circuit. Both switches are idle, out is held by a source through 1 kOhm, and the source steps out by 20 mV up and back down, with 1 ns edges, at eight levels from 0.25 to 1.02 V. The figures are the overshoot of dummy, its settling time to 2% of its own step, dummy minus out at rest, and the step in dummy over the step in out.

The figures below were made on commit 1c8a062, with ``spice/`` equal to it, by ``signoff sim CONFIG pump_follower --corner typical`` (then slow, fast). CONFIG was a copy of ``signoff/angleclock.toml`` with the pump_follower bench entry added. The project's configuration now lists the bench, so ``signoff sim signoff/angleclock.toml pump_follower --corner typical`` repeats the run.

At the level nearest each corner's lock point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Overshoot (%)
     - Settling to 2% (ns)
     - Dummy minus out (mV)
     - Step gain
   * - typical (tt, 1.2 V, 27 C)
     - 0.70
     - 0.00
     - 74.7
     - -5.9
     - 0.967
   * - slow (ss, 1.08 V, -40 C, wcs)
     - 0.35
     - 0.00
     - 76.5
     - +5.9
     - 0.895
   * - fast (ff, 1.32 V, 105 C, bcs)
     - 0.95
     - 0.01
     - 78.7
     - -15.3
     - 0.937

At every level where dummy follows, the overshoot is 0.04% or less and the settling time is 54 to 123 ns, so the follower is stable over its whole range. Dummy minus out falls as the level rises, for example from +49 mV at 0.25 V to -15 mV at 0.95 V at the fast corner.

The follower's input range ends below the top of the pump's headroom range. Above it, dummy follows less than 0.8 of the step or has not settled 300 ns after it, and at the highest levels dummy sits up to 77 mV (typical) and 322 mV (slow) below out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest level held (V)
     - Lowest level not held (V)
   * - typical
     - 0.80
     - 0.90
   * - slow
     - 0.50
     - 0.70
   * - fast
     - 0.95
     - 1.02

The lock points of the three corners (about 0.70 V at typical, 0.35 V at slow and 0.94 V at fast) lie inside this range. Beyond that range dummy no longer sits at out, so psrc and nsnk are not held at the voltage they take in a pulse and the edge charge can return. The phase offset at such a control voltage was not measured.

The same deck, with its include paths made absolute, was also run once at the four crossings, in a scratch copy of the crossings configuration with the bench entry added. The lock points in the table are those of the note *Crossings*, which were taken on the first-cut loop.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lock point (V)
     - Highest level held (V)
     - Lowest level not held (V)
   * - ss_hot_bcs
     - 0.600
     - 0.70
     - 0.80
   * - ff_cold
     - 0.885
     - 0.95
     - 1.02
   * - ff_hot_low
     - 0.741
     - 0.70
     - 0.80
   * - ss_cold_bcs
     - 0.460
     - 0.50
     - 0.70

At ff_hot_low the lock point (0.741 V) falls between the highest level held and the lowest not held, and at ss_cold_bcs (0.460 V) it lies only 40 mV below the highest level held. At those two crossings the follower may not hold dummy at lock, which was not resolved with finer levels. Where the follower held, its overshoot was 0.14% or less and its settling time 39 to 146 ns.

No AC loop gain is kept. The follower's loop closes inside the pump subcircuit, where dummy is the gate of xfinm, so breaking it would need a modified copy of the pump.
