Pump sweep
==========

The charge pump copies the bias block's current into a 3x PMOS source and a 3x NMOS sink, both cascoded, with the mirror units held near 0.1 V of drain voltage. Its current is meant to follow the process, about 1.4x of typical at the fast corner and 0.7x at the slow one, because the loop's phase-margin plan counts on that. Each current must therefore stay within 10% of its own corner's current, taken at the middle of the range, over vctrl from 0.25 V to VDD - 0.25 V. The top of that range is where the VCO may reach 56 MHz, the lock point with a divide ratio of 7 (*Design review*, cases R7 and F3).

The pump_sweep testbench sweeps the output from 0 V to the supply in 10 mV steps, with the source alone on one pump copy and the sink alone on the other, and takes both currents at the middle of the range (VDD / 2).

Runs
----

Each corner and crossing was one ngspice process, on commit 63295b0:

.. code-block:: sh

   signoff sim signoff/angleclock.toml pump_sweep --corner typical -j 1 --out build/pump_sweep_typical
   signoff sim signoff/angleclock.toml pump_sweep --corner slow -j 1 --out build/pump_sweep_slow
   signoff sim signoff/angleclock.toml pump_sweep --corner fast -j 1 --out build/pump_sweep_fast
   signoff sim crossings/angleclock.toml pump_sweep --corner ss_hot_bcs -j 1 --out build/pump_sweep_ss_hot_bcs
   signoff sim crossings/angleclock.toml pump_sweep --corner ff_cold -j 1 --out build/pump_sweep_ff_cold
   signoff sim crossings/angleclock.toml pump_sweep --corner ff_hot_low -j 1 --out build/pump_sweep_ff_hot_low
   signoff sim crossings/angleclock.toml pump_sweep --corner ss_cold_bcs -j 1 --out build/pump_sweep_ss_cold_bcs

The bench instantiates the bias block and two pump copies only, all schematic netlists, so the extracted VCO plays no part in it. Each run took a few CPU seconds and exited 0. ``make pump-sweep`` repeats the three corners.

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
     - 0.600
     - 15.26
     - 2.033 at 0.95 V
     - 14.92
     - 5.515 at 0.25 V
     - +2.28
   * - slow (ss, 1.08 V, -40 C, wcs)
     - 0.540
     - 10.37
     - 1.066 at 0.83 V
     - 10.4
     - 4.595 at 0.25 V
     - -0.33
   * - fast (ff, 1.32 V, 105 C, bcs)
     - 0.660
     - 21.01
     - 5.313 at 1.07 V
     - 20.36
     - 6.055 at 0.25 V
     - +3.21
   * - ss_hot_bcs (ss, 1.08 V, 105 C, bcs)
     - 0.540
     - 13.58
     - 3.805 at 0.83 V
     - 13.4
     - 4.232 at 0.25 V
     - +1.38
   * - ff_cold (ff, 1.32 V, -40 C, bcs)
     - 0.660
     - 20.36
     - 1.911 at 1.07 V
     - 19.72
     - 6.673 at 0.25 V
     - +3.21
   * - ff_hot_low (ff, 1.08 V, 105 C, bcs)
     - 0.540
     - 15.85
     - 3.508 at 0.83 V
     - 15.24
     - 4.581 at 0.25 V
     - +4.04
   * - ss_cold_bcs (ss, 1.08 V, -40 C, bcs)
     - 0.540
     - 12.33
     - 1.188 at 0.83 V
     - 12.41
     - 4.137 at 0.25 V
     - -0.64

Both currents stay within 10% of their own corner's current from 0.25 V to VDD - 0.25 V at every corner and crossing. The largest deviation is the sink's at 0.25 V at ff_cold, 6.67%, where the sink stack has the least headroom. The source's deviation is largest at the top of the range, 5.31% at 1.07 V at the fast corner. The currents scale as intended, 0.68x of typical at the slow corner and 1.38x at the fast one for the source.

The currents at both ends of the range and at its middle, from the same runs (magnitudes, in uA):

.. list-table::
   :header-rows: 1

   * - Corner
     - Source at 0.25 V
     - Sink at 0.25 V
     - Source at VDD / 2
     - Sink at VDD / 2
     - Source at VDD - 0.25 V
     - Sink at VDD - 0.25 V
   * - typical
     - 15.27
     - 14.09
     - 15.26
     - 14.92
     - 14.95
     - 15.02
   * - slow
     - 10.38
     - 9.92
     - 10.37
     - 10.40
     - 10.26
     - 10.46
   * - fast
     - 21.04
     - 19.13
     - 21.01
     - 20.36
     - 19.90
     - 20.58
   * - ss_hot_bcs
     - 13.60
     - 12.83
     - 13.58
     - 13.40
     - 13.07
     - 13.47
   * - ff_cold
     - 20.39
     - 18.41
     - 20.36
     - 19.72
     - 19.97
     - 19.90
   * - ff_hot_low
     - 15.88
     - 14.54
     - 15.85
     - 15.24
     - 15.30
     - 15.36
   * - ss_cold_bcs
     - 12.35
     - 11.90
     - 12.33
     - 12.41
     - 12.19
     - 12.48

Above VDD - 0.25 V the source falls off, steeply within about 0.2 V of the supply, and below 0.25 V the sink does the same. The source runs 2.3% above the sink at typical and 3.2% above it at fast. This static mismatch is part of what the offset testbench measures, and its figures are in the design note *Pump charge injection at switch edges*.

The follower that holds dummy at out over the same range is described in the note *Pump follower out of range at the top of the pump's range*. Its change barely moved these figures. The same commands on the pump of commit 8b6dbcb, with the range's top already moved to VDD - 0.25 V, gave every deviation within 0.005 percentage points of the values above.

Not covered
-----------

- The sweep is a DC sweep, so it shows the static currents only. The charge injected at switch edges is not measured here.
- Mismatch was not run. Every figure is from the nominal schematic netlist.
