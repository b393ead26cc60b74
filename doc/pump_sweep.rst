Pump sweep
==========

The charge pump copies the bias block's current into a 3x PMOS source and a 3x NMOS sink, both cascoded, with the mirror units held near 0.1 V of drain voltage. Its current is meant to follow the process, about 1.4x of typical at the fast corner and 0.7x at the slow one, because the loop's phase-margin plan counts on that. The headroom rule of the design review (case R7) therefore holds each current to its own corner's value: the source and the sink must each stay within 10% of that corner's current over vctrl from 0.25 V to VDD - 0.3 V.

The pump_sweep testbench sweeps the output from 0 V to the supply in 10 mV steps, with the source alone on one pump copy and the sink alone on the other, and takes both currents at the middle of the range.

Runs
----

The three corners were run one after the other with the same commands as ``make pump-sweep``:

.. code-block:: sh

   signoff sim signoff/angleclock.toml pump_sweep --corner typical
   signoff sim signoff/angleclock.toml pump_sweep --corner slow
   signoff sim signoff/angleclock.toml pump_sweep --corner fast

They ran on the committed pump of commit d7c0dc1. ``git diff --stat spice/pump.spice`` was empty before the runs, and the pump netlist that signoff copied into the run folder had the same md5 sum in all three. A change to the pump that cuts its charge injection was in progress and is not in these figures, so the sweep must be run again once that change lands.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Middle of range (V)
     - Source (uA)
     - Largest source deviation (%)
     - Sink (uA)
     - Largest sink deviation (%)
     - Source against sink (%)
   * - typical (tt, 1.2 V, 27 C)
     - 0.575
     - 15.26
     - 0.85 at 0.90 V
     - 15.40
     - 4.69 at 0.25 V
     - -0.92
   * - slow (ss, 1.08 V, -40 C, wcs)
     - 0.515
     - 10.40
     - 0.43 at 0.78 V
     - 10.45
     - 4.46 at 0.25 V
     - -0.52
   * - fast (ff, 1.32 V, 105 C, bcs)
     - 0.635
     - 21.01
     - 2.16 at 1.02 V
     - 21.13
     - 5.23 at 0.25 V
     - -0.56

Both currents stay within 10% of their own corner's current at every corner, so the rule of case R7 is met. The largest deviation is the sink's at 0.25 V, where the sink stack has the least headroom, and it is 5.2% at the fast corner. The source's deviation is largest at the top of the range. The currents scale as intended, 0.68x of typical at the slow corner and 1.38x at the fast one.

The same testbench at the four crossings of supply, temperature and passives is kept in the note *Crossings*. Its largest deviation there is 5.4% (sink at 0.25 V, ff, 1.32 V, -40 C).

Not covered
-----------

- The sweep is a DC sweep, so it shows the static currents only. The charge injected at switch edges is not measured here.
- Mismatch was not run. Every figure is from the nominal schematic netlist.
