Loop model
==========

The loop model is real-number SystemVerilog under ``model/`` and runs in Icarus (``iverilog -g2012``). It takes every parameter from block simulations made at the same corner, so that the specification's lock-time and phase-margin rows can be judged on it and its relock can be held against the transistors (*ANGLECLOCK architecture*, Model and logic).

Blocks
------

.. list-table::
   :header-rows: 1

   * - File
     - Block
     - What it does
   * - ``pfd.sv``
     - PFD
     - up rises on ref, dn on fdiv. Once both are high, both fall after the measured reset delay.
   * - ``pump.sv``
     - Charge pump
     - Current into the filter is the source current while dn is high less the sink current while up is high, each read from the measured table at the present vctrl. The polarity is the circuit's own (up drives the sink).
   * - ``loop_filter.sv``
     - Loop filter
     - Exact update for a constant current between events. Total charge rises linearly, and the voltage across R1 relaxes to I R1 C1 / (C1 + C2) with tau = R1 C1 C2 / (C1 + C2). Both capacitors are cleared when en falls.
   * - ``vco.sv``
     - VCO
     - A phase accumulator over the measured f(vctrl) table, stepped every 0.1 ns. Each edge is placed at its exact crossing inside the step. Frequency falls as vctrl rises.
   * - ``divider.sv``
     - Divide by 8
     - fdiv rises as the count of clk edges goes from 3 to 4.
   * - ``loop_parameters.sv``
     - Parameters
     - Reads the file named by ``+model_params=PATH`` at time zero and stops with ``$fatal`` on a missing, unknown, repeated or garbled entry.
   * - ``pll_loop.sv``
     - Top
     - ``pll_loop (en, ref_clk, clk, fdiv)``, the blocks wired as in the circuit.

The parameter file holds R1, C1, C2, the reset delay, the VCO table and the pump table, and a start state. With ``first_fdiv_edge_s`` at zero the loop starts from a discharged filter at enable. Otherwise both filter nodes start at ``start_vctrl_v``, and the VCO phase and divider count are set so that fdiv first rises at that time, which is the relock bench's start.

``model/typical.params`` is a copy of the file that the model bench wrote at the typical corner, for benches that need the model without block runs. Its first line names the command that made it.

Block runs
----------

Every bench that uses the model makes its own block runs through ``angleclock/blocks.py``, at its own corner:

- VCO: twelve control steps from 0 V to the supply (VDD/11 apart, the ``vco_tune`` grid), 0.4 us each, with the divider and the clk pin's load, as in the lock-voltage search. V_lock lies on the straight line between the two points that bracket 64 MHz, and Kvco is that segment's slope, which is what the model's VCO uses.
- Pump: a DC sweep of the source and sink currents from 0 V to the supply in 20 mV steps (the deck of ``pump_sweep``). A backward leakage at a rail (11 nA at the fast corner) is taken as zero, and more than 2% of the pump current backwards fails the bench.
- PFD: ref and fb driven together through kit buffers for four periods, the pump as its load and vctrl held at V_lock. The reset delay is the mean width of up and dn over the last three cycles.
- Filter: an AC run of ``loop_filter`` with vctrl biased at V_lock. C2 is read from the admittance at 1 GHz and the R1-C1 branch at 316 kHz, and the C1 + C2 that this gives must match the reading at 1 kHz within 2%.

The relock bench builds its VCO table from the points of its own lock-voltage search (three coarse points and three 40 mV apart around the estimate of V_lock). The next search point can lie a quarter of the supply away, so where vctrl swings beyond the fine points in the transistor run, the bench measures more points 40 mV apart until the swing is covered, and prints a note naming them.

Linearized loop
---------------

``model/loop.py`` takes the same parameters. Icp is the mean of the source and sink currents at V_lock, and \|Kvco\| is the slope above. The continuous-time phase margin, which the specification's phase-margin row holds, is that of Icp/(2 pi) Z(s) 2 pi Kvco / (N s). The sampled margin takes the PFD's hold as a delay of half a reference period at the same crossover (*Design review of the plan*, R2). The damping is R1 C1 wn / 2 with wn^2 = Icp \|Kvco\| / (N C1), as in the Holladay sizing.

Runs
----

Every figure below ran on a copy of the working tree of commit f758906 with the model, its bench and the relock change added, so every bench simulated the extracted drawn VCO and the schematic netlists of the other blocks. Each run used one ngspice process:

.. code-block:: sh

   signoff sim signoff/angleclock.toml model --corner CORNER -j 1 --out build/m_CORNER
   signoff sim signoff/angleclock.toml relock --corner CORNER -j 1 --out build/r_CORNER

with CORNER each of typical, slow and fast. The model bench took 4.8, 3.8 and 6.1 CPU minutes at typical, slow and fast, of which the Icarus run took about 4 seconds. The relock bench took 10.1, 10.3 and 11.0 CPU minutes, of which the model's block runs and its extra VCO point took about half a minute.

Lock from enable
----------------

The model's lock time against V_lock (*Design review of the plan*, R6), beside the transistor lock bench of the clean-clone CI of commit 3bb3efd:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model V_lock (V)
     - Model lock time (us)
     - Transistor V_lock (V)
     - Transistor lock time (us)
   * - typical
     - 0.684
     - 10.42
     - 0.680
     - 10.17
   * - slow
     - 0.355
     - 9.30
     - 0.354
     - 10.42
   * - fast
     - 0.918
     - 7.80
     - 0.911
     - 8.80

The model meets the specification's 25 us lock row and the 12 us stretch row at every corner. It reads 2.5% long at typical but 11% short at the slow and fast corners. We have not found the cause, and the model's lock time is not held against the transistors by any row.

Margins
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - \|Kvco\| at V_lock (MHz/V)
     - 152.9
     - 163.0
     - 176.5
   * - Source, sink at V_lock (uA)
     - 15.24, 14.96
     - 10.38, 10.22
     - 20.90, 20.55
   * - R1 (kOhm)
     - 7.748
     - 8.436
     - 7.085
   * - C1, C2 (pF)
     - 116.19, 11.64
     - 127.76, 12.80
     - 104.63, 10.48
   * - Reset delay, up and dn (ns)
     - 0.430, 0.397
     - 0.666, 0.609
     - 0.325, 0.305
   * - Damping
     - 0.709
     - 0.691
     - 0.775
   * - Crossover (kHz)
     - 355.4
     - 284.2
     - 499.1
   * - Phase margin (deg)
     - 53.18
     - 52.60
     - 54.77
   * - Sampled margin (deg)
     - 45.18
     - 46.21
     - 43.54

The phase-margin row (at least 45 deg) is met at every corner. These margins agree within 0.03 deg with the earlier hand record (*Loop gain at the corners*), which took R1 and C1 from the kit equations rather than a simulation. The sampled margin is under 45 deg at the fast corner, as the design review expects. No row of the specification holds it.

Relock
------

The relock bench runs the model after its transistor run, from the same start: both filter nodes at V_lock + 20 mV, the first fdiv edge at the pre-run's first edge, and the first ref edge there too (no shift in these runs). Both settling times are read by ``angleclock.pll.settling``.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - Transistors, settle_us (us)
     - Model, model_settle_us (us)
     - model_error_pct (%)
   * - typical
     - 0.680
     - 2.3254
     - 2.3254
     - 0.001
   * - slow
     - 0.354
     - 3.0762
     - 3.0761
     - 0.002
   * - fast
     - 0.911
     - 1.9497
     - 1.8246
     - 6.41

The specification's agreement row (20%) is met at every corner. settle_us moves in steps of one reference period (0.125 us). At typical and slow both runs settle in the same window, so their difference is only the few picoseconds between the two runs' ref edges. At the fast corner the model settles one window earlier. Its window at 1.825 us reads 64.273 MHz, just inside 0.5% of 64 MHz (64.32 MHz), where the transistors read 64.353 MHz. We compared the averaged frequency of every reference window of the two runs as well. They differ by at most 0.08 MHz at typical and 0.16 MHz at the fast corner.

Planted fault
-------------

``tests/faults/loop_filter_r1_segment_skipped.patch`` wires the third R1 segment from the first segment's end, so R1 falls to two thirds. We ran the model bench on a patched copy of the same tree:

.. code-block:: sh

   patch -p1 < tests/faults/loop_filter_r1_segment_skipped.patch
   signoff sim signoff/angleclock.toml model --corner CORNER -j 1 --out build/f_CORNER

.. list-table::
   :header-rows: 1

   * - Corner
     - R1 (kOhm)
     - Damping
     - Phase margin (deg)
     - Lock time (us)
   * - typical
     - 5.165
     - 0.473
     - 41.92
     - 12.80
   * - slow
     - 5.624
     - 0.460
     - 41.07
     - 11.55
   * - fast
     - 4.723
     - 0.517
     - 44.65
     - 10.30

The runs took 5.0, 3.5 and 6.1 CPU minutes. The phase-margin row misses at every corner, most clearly at typical and slow. The fault's ``[[fault]]`` entry names that row.

Not run
-------

- ``signoff run`` was not run on this tree, so the fault entry has not run through sign-off's own patching.
- The relock runs with the first ref edge shifted (``make relock-start``) were not repeated with the model.
- ``make crossings`` was not rerun. The model bench alone ran at the four crossings, below.

Crossings
---------

The model bench ran once at each crossing of *Crossings* (*Design review of the plan*, R8), outside CI and on the same tree:

.. code-block:: sh

   signoff sim crossings/angleclock.toml model --corner CROSSING -j 1 --out build/x_CROSSING

It took 3.6, 6.8, 4.9 and 3.9 CPU minutes at ss_hot_bcs, ff_cold, ff_hot_low and ss_cold_bcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_bcs
     - ff_cold
     - ff_hot_low
     - ss_cold_bcs
   * - V_lock (V)
     - 0.534
     - 0.883
     - 0.720
     - 0.432
   * - \|Kvco\| at V_lock (MHz/V)
     - 135.3
     - 167.4
     - 135.0
     - 177.1
   * - Source, sink at V_lock (uA)
     - 13.58, 13.40
     - 20.26, 19.87
     - 15.77, 15.34
     - 12.34, 12.35
   * - R1 (kOhm)
     - 7.085
     - 6.942
     - 7.085
     - 6.942
   * - Damping
     - 0.547
     - 0.728
     - 0.587
     - 0.587
   * - Phase margin (deg)
     - 46.41
     - 53.68
     - 48.46
     - 48.44
   * - Sampled margin (deg)
     - 39.91
     - 43.35
     - 41.24
     - 41.08
   * - Lock time (us)
     - 10.17
     - 8.17
     - 10.42
     - 9.05

The continuous-time margin stays above 45 deg at every crossing, but only by 1.4 deg at ss_hot_bcs, where the lower \|Kvco\| and pump current of slow transistors at 105 C meet the lower R1 and C1 of bcs passives. The damping there falls to 0.55 and the sampled margin to 39.9 deg. The lock time stays within the stretch row's 12 us at every crossing.
