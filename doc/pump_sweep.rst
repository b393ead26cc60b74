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

They ran on commit 1c8a062, whose pump steers its idle current into a dummy branch (see the design note *Pump charge injection at switch edges*). ``git diff --stat spice/`` was empty before the runs, and the netlist that signoff copied into each run folder had the same md5 sum at all three corners.

In the sweep each pump copy has one side switched on and the other steered into the dummy branch. The follower cannot carry a whole source or sink current, so dummy is not held at out in this sweep. Only the active side's current into out is read.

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
     - 1.01 at 0.90 V
     - 14.89
     - 5.36 at 0.25 V
     - +2.47
   * - slow (ss, 1.08 V, -40 C, wcs)
     - 0.515
     - 10.37
     - 0.65 at 0.78 V
     - 10.39
     - 4.52 at 0.25 V
     - -0.24
   * - fast (ff, 1.32 V, 105 C, bcs)
     - 0.635
     - 21.02
     - 2.18 at 1.02 V
     - 20.32
     - 5.87 at 0.25 V
     - +3.45

Both currents stay within 10% of their own corner's current at every corner, so the rule of case R7 is met. The largest deviation is still the sink's at 0.25 V, where the sink stack has the least headroom, and it is 5.9% at the fast corner. The source's deviation is largest at the top of the range. The currents scale as intended, 0.68x of typical at the slow corner and 1.38x at the fast one for the source.

Against the first-cut pump (commit d7c0dc1) the source is unchanged within 0.03 uA. The sink is 0.5 uA lower at typical and 0.8 uA lower at fast. The sink's cascode bias leg now runs at a quarter current from a 0.6u/2u diode, and the source now runs 2.5% above the sink at typical and 3.4% above it at fast, where the first cut had it 0.5% to 0.9% below. This static mismatch is part of what the offset testbench measures, and its figures are in the design note *Pump charge injection at switch edges*.

The same testbench at the four crossings of supply, temperature and passives is kept in the note *Crossings*. Those figures are from the first-cut pump and were not rerun on this one.

Not covered
-----------

- The sweep is a DC sweep, so it shows the static currents only. The charge injected at switch edges is not measured here.
- Mismatch was not run. Every figure is from the nominal schematic netlist.
