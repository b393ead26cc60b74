Pump sweep
==========

The charge pump copies the bias block's current into a 3x PMOS source and a 3x NMOS sink, both cascoded, with the mirror units held near 0.1 V of drain voltage. Its current is meant to follow the process, about 1.4x of typical at the fast corner and 0.7x at the slow one, because the loop's phase-margin plan counts on that. The headroom rule of the design review (case R7) therefore holds each current to its own corner's value: the source and the sink must each stay within 10% of that corner's current over vctrl from 0.25 V to VDD - 0.3 V.

The pump_sweep testbench sweeps the output from 0 V to the supply in 10 mV steps, with the source alone on one pump copy and the sink alone on the other, and takes both currents at the middle of the range.

Runs
----

The three corners were run with the same bench as ``make pump-sweep``, one ngspice process each:

.. code-block:: sh

   signoff sim signoff/angleclock.toml pump_sweep --corner typical -j 1 --out build/pump_sweep_typical
   signoff sim signoff/angleclock.toml pump_sweep --corner slow -j 1 --out build/pump_sweep_slow
   signoff sim signoff/angleclock.toml pump_sweep --corner fast -j 1 --out build/pump_sweep_fast

They ran on a copy of the working tree of commit 4f5ed22, with no change. The bench instantiates the bias block and two pump copies only, all schematic netlists, so the extracted VCO plays no part in it. Each run took about 1.3 CPU seconds and exited 0. These are the same runs from which ``sizing/corners.py`` takes Icp in the record *Loop gain at the corners*.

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
     - +3.44

Both currents stay within 10% of their own corner's current at every corner, so the rule of case R7 is met. The largest deviation is the sink's at 0.25 V, where the sink stack has the least headroom, and it is 5.9% at the fast corner. The source's deviation is largest at the top of the range. The currents scale as intended, 0.68x of typical at the slow corner and 1.38x at the fast one for the source.

The pump current against vctrl, as each run's post-script prints it (every 50 mV; every 100 mV here, with the range's lower edge at 0.25 V). Both columns are magnitudes: the source's current into out and the sink's current out of out.

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - typical source (uA)
     - typical sink (uA)
     - slow source (uA)
     - slow sink (uA)
     - fast source (uA)
     - fast sink (uA)
   * - 0.00
     - 15.278
     - -0.000
     - 10.386
     - -0.000
     - 21.049
     - -0.004
   * - 0.10
     - 15.276
     - 11.478
     - 10.383
     - 8.914
     - 21.047
     - 13.142
   * - 0.20
     - 15.274
     - 13.861
     - 10.381
     - 9.753
     - 21.045
     - 18.359
   * - 0.25
     - 15.273
     - 14.093
     - 10.379
     - 9.925
     - 21.044
     - 19.126
   * - 0.30
     - 15.272
     - 14.266
     - 10.378
     - 10.077
     - 21.043
     - 19.444
   * - 0.40
     - 15.269
     - 14.557
     - 10.375
     - 10.301
     - 21.041
     - 19.787
   * - 0.50
     - 15.265
     - 14.781
     - 10.371
     - 10.389
     - 21.035
     - 20.047
   * - 0.60
     - 15.256
     - 14.916
     - 10.364
     - 10.417
     - 21.024
     - 20.257
   * - 0.70
     - 15.235
     - 14.969
     - 10.343
     - 10.436
     - 21.004
     - 20.414
   * - 0.80
     - 15.194
     - 14.993
     - 10.288
     - 10.452
     - 20.972
     - 20.506
   * - 0.90
     - 15.105
     - 15.010
     - 10.046
     - 10.467
     - 20.916
     - 20.547
   * - 1.00
     - 14.399
     - 15.026
     - 7.142
     - 10.480
     - 20.692
     - 20.569
   * - 1.10
     - 10.243
     - 15.040
     - above the supply
     - above the supply
     - 19.156
     - 20.585
   * - 1.20
     - -0.000
     - 15.053
     - above the supply
     - above the supply
     - 13.809
     - 20.600
   * - 1.30
     - above the supply
     - above the supply
     - above the supply
     - above the supply
     - 2.891
     - 20.615

Above VDD - 0.3 V the source falls off, steeply within about 0.2 V of the supply. The sink is 4.5 to 5.9% under its middle value at 0.25 V and falls steeply below 0.2 V. At the lock points of the record *Loop gain at the corners* (0.684, 0.355 and 0.918 V from ``vco_tune``) both currents are on their flat parts.

The currents and deviations equal, to the printed digits, those of the runs of the same bench on commit 1c8a062. The pump has since gained the NMOS-input half of its dummy follower, and the sweep's figures did not move. Against the first-cut pump (commit d7c0dc1) the source is unchanged within 0.03 uA. The sink is 0.5 uA lower at typical and 0.8 uA lower at fast. The sink's cascode bias leg runs at a quarter current from a 0.6u/2u diode, and the source runs 2.5% above the sink at typical and 3.4% above it at fast, where the first cut had it 0.5% to 0.9% below. This static mismatch is part of what the offset testbench measures, and its figures are in the design note *Pump charge injection at switch edges*.

The same testbench at the four crossings of supply, temperature and passives is in the record *Crossings*, rerun on this pump.

Not covered
-----------

- The sweep is a DC sweep, so it shows the static currents only. The charge injected at switch edges is not measured here.
- Mismatch was not run. Every figure is from the nominal schematic netlist.
