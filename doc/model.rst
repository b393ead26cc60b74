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
     - Exact update for a constant current between events. Total charge rises linearly, and the voltage across R1 relaxes to I R1 C1 / (C1 + C2) with tau = R1 C1 C2 / (C1 + C2). While en is low, C1's node and vctrl each decay with their own measured time constant. vctrl is published to the VCO every 1 ns.
   * - ``vco.sv``
     - VCO
     - A phase accumulator over the measured f(vctrl) table, stepped every 1 ns. Each edge is placed at its exact crossing inside the step. Frequency falls as vctrl rises. From en the ring is held for its start delay and then starts with a rising edge.
   * - ``divider.sv``
     - Divide by 8
     - fdiv rises as the count of clk edges goes from 3 to 4. At en the count takes its measured start value, and fdiv rises out of reset at the measured delay when the circuit's divider does so.
   * - ``loop_parameters.sv``
     - Parameters
     - Reads the file named by ``+model_params=PATH`` at time zero and stops with ``$fatal`` on a missing, unknown, repeated or garbled entry.
   * - ``pll_loop.sv``
     - Top
     - ``pll_loop (en, ref_clk, clk, fdiv)``, the blocks wired as in the circuit.

The parameter file holds R1, C1, C2, the reset delay, the VCO table and the pump table, and a start state. With ``first_fdiv_edge_s`` at zero the loop starts from a discharged filter at every rise of en, with the measured start of the ring and divider (``vco_start_delay_s``, ``divider_first_edges``, ``divider_early_rise_s``), and discharges at en low (``c1_discharge_s``, ``c2_discharge_s``). Otherwise both filter nodes start at ``start_vctrl_v``, and the VCO phase and divider count are set so that fdiv first rises at that time, which is the relock bench's start.

No parameter file is committed. The model bench, the ``lock_detect`` bench, the relock bench and the ``model_en_pulse`` record each make their block runs in the same run and write their own file.

The model was stepped every 0.1 ns at first. It is now stepped every 1 ns, which cut one Icarus run at typical from 14.8 s to about 1.1 s (note *Model bench over its CPU budget*). The filter is continuous at vctrl, because C2 sits across it, so the coarser step acts as a loop delay of under 1.5 ns (0.2 deg at the 355 kHz crossover). Over six reference phases at typical, the lock times were the same to four decimals with either step, and the frequency averaged over any reference period differed by at most 0.034 MHz.

Block runs
----------

Every bench that uses the model makes its own block runs through ``angleclock/blocks.py``, at its own corner:

- VCO: twelve control steps from 0 V to the supply (VDD/11 apart, the ``vco_tune`` grid), 0.11 us each, with the divider and the clk pin's load, as in the lock-voltage search. The frequency of each step is read from 30 ns after it to its end, and the first step (0 V) is held for two steps. The straight line between the two points that bracket 64 MHz gives a first estimate of V_lock. Its slope is a chord, 10% under the slope at lock at typical, so it only places the slope run (note *Loop filter sized on a chord of the VCO table*).
- VCO slope: a second run of the same deck with five control points 10 mV apart around that estimate, the first held for three steps while the ring starts. A parabola through the five points gives V_lock and \|Kvco\|, its slope there, which is the least-squares slope of f(vctrl) over 20 mV either side of V_lock. The five points replace the table points inside their span, so the model's VCO has that slope near lock.
- Ring and divider start: the same run, whose en rises through a kit buffer with vctrl at 0 V. It gives the delay from en to the first clk edge, to the first fdiv edge that a clk edge raised, and the count of clk edges up to that one. The TSPC divider leaves reset with its output high at every corner, which gives an fdiv edge about 2 ns after en, before any clk edge, and that delay is kept too (note *Divider's fdiv edge out of reset*). The model's ring runs at the table's f(0) from its first edge, while the circuit's first periods are slower as its bias settles, so the model's start delay is the first clocked fdiv edge less that many periods at f(0). The model's first clocked fdiv edge then lands on the circuit's own.
- Discharge: ``loop_filter`` with both capacitors set to V_lock by ``.ic`` and en falling through a kit buffer. Each node's time constant is the time in which it falls to 1/e of its start.
- Pump: a DC sweep of the source and sink currents from 0 V to the supply in 20 mV steps (the deck of ``pump_sweep``). A backward leakage at a rail (11 nA at the fast corner) is taken as zero, and more than 2% of the pump current backwards fails the bench.
- PFD: ref and fb driven together through kit buffers for four periods, the pump as its load and vctrl held at V_lock. The reset delay is the mean width of up and dn over the last three cycles.
- Filter: an AC run of ``loop_filter`` with vctrl biased at V_lock. C2 is read from the admittance at 1 GHz and the R1-C1 branch at 316 kHz, and the C1 + C2 that this gives must match the reading at 1 kHz within 2%.

The relock bench builds its VCO table from the points of its own lock-voltage search (three coarse points and three 40 mV apart around the estimate of V_lock). The next search point can lie a quarter of the supply away, so where vctrl swings beyond the fine points in the transistor run, the bench measures more points 40 mV apart until the swing is covered, and prints a note naming them.

Linearized loop
---------------

``model/loop.py`` takes the same parameters. Icp is the mean of the source and sink currents at V_lock, and \|Kvco\| is the fitted slope at that corner's own V_lock. The continuous-time phase margin, which the specification's phase-margin row holds, is that of Icp/(2 pi) Z(s) 2 pi Kvco / (N s). The sampled margin takes the PFD's hold as a delay of half a reference period at the same crossover (*Design review of the plan*, R2). The damping is R1 C1 wn / 2 with wn^2 = Icp \|Kvco\| / (N C1), as in the Holladay sizing, and the bench prints fn = wn / (2 pi) as fn_khz.

Runs
----

The model bench's figures below ran on commit 70e4823, with the filter sized on the slope at lock of the VCO with the 126 um floor resistor (R1 7.00 kOhm, C1 128.5 pF, C2 12.85 pF at typical). With the 136 um floor resistor and the filter resized on its 184.50 MHz/V (R1 6.42 kOhm, C1 140.2 pF, C2 14.02 pF), the model bench on the working tree after commit e6cb4d9 gives lock_time_us 11.01, 12.64 and 9.77 us, phase margin 53.19, 51.10 and 53.90 deg (sampled 45.19, 45.32 and 43.59), fn 250.83, 191.31 and 315.87 kHz and damping 0.7095, 0.6478 and 0.7358 at typical, slow and fast (note *Loop filter sized on a chord of the VCO table*). With the 139 um floor resistor and the filter resized on its 187.60 MHz/V (R1 6.31 kOhm, C1 142.6 pF, C2 14.26 pF), the same bench gives lock_time_us 11.04, 12.70 and 9.76 us, phase margin 53.18, 50.92 and 53.97 deg (sampled 45.18, 45.20 and 43.59), fn 250.83, 190.00 and 317.13 kHz and damping 0.7093, 0.6431 and 0.7385 (typical on a scratch copy of the files of commit 065f61e, slow and fast on that commit). Every bench simulated the extracted drawn VCO and the schematic netlists of the other blocks:

.. code-block:: sh

   signoff sim signoff/angleclock.toml model --corner CORNER --out build/sim_model_CORNER

with CORNER each of typical, slow and fast, beside at most one other simulation of ours and those of three other workers on 8 cores. Every run exited 0. The CPU time is ``/usr/bin/time``'s user and system time of the whole command.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU (min)
     - Block runs (s)
     - 16 Icarus runs (s)
   * - typical
     - 2.57
     - 140.7
     - 10.0
   * - slow
     - 2.00
     - 106.0
     - 9.6
   * - fast
     - 2.80
     - 151.6
     - 12.4

The VCO table takes most of the block runs (about 101 s at typical, 65 at slow and 110 at fast, read from its files' times), and the slope run 31 to 34 s. In earlier runs on a busier machine the same bench took 3.40 to 4.90 CPU minutes without the slope run, so the CPU time moves by about a quarter with the machine's load. Before the changes of note *Model bench over its CPU budget*, the block runs alone took 11.1 CPU minutes at the fast corner.

On the same commit, the ``lock_detect`` bench at typical, which makes the same block runs, printed failures = 0 in 2.28 CPU minutes, and ``filter_block`` at typical read C1 + C2 = 141.4 pF, C2 = 12.875 pF and R1 = 7.004 kOhm, with the filter cleared to 10 mV in 262 ns after en falls and 0.056 nA of leakage at VDD - 0.3 V.

Lock from enable
----------------

The lock-time row is the worst of 16 runs from en, whose first ref edge moves in steps of 7.8125 ns over one reference period (*Design review*, case E2). en rises at 100 ns. Phase 0 starts ref at 20 ns, as the transistor lock bench does, so its first edge after en comes 45 ns after en. The bench prints each phase's lock time and slewing end on a line starting with ``#``. The table compares the model's range with the transistor lock bench at each corner, taken from the signed-off run (the clean-clone ``.ci/run`` of commit 4e15fd3, README section Results, run L of the datasheet), which ran with the same phase as the model's phase 0. That transistor run used the filter sized on the chord (R1 7.75 kOhm, C1 116.2 pF), and the lock bench has not been run on the resized filter.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model V_lock (V)
     - Model, 16 phases (us)
     - Model, phase 0 (us)
     - Transistors, chord filter (us)
   * - typical
     - 0.680
     - 11.154 to 11.397
     - 11.295
     - 10.1699
   * - slow
     - 0.354
     - 10.100 to 11.818
     - 10.170
     - 10.4198
   * - fast
     - 0.911
     - 9.295 to 9.561
     - 9.295
     - 8.7949

The model meets the specification's 25 us lock row at every corner, and the 12 us stretch row with 11.82 us at worst (slow, 1.5% margin). The resized filter holds 10.6% more charge at V_lock, so slewing takes longer, and its loop at typical is 5% slower than the one that the chord filter gave with the slope of the circuit. On the chord filter the same bench code gave 9.279 to 10.178 us at typical (commit 504e64b, ``build/sim_model_typical_old``). The spread within a corner is that of the read-out, the last exit from a ±0.5% band on 125 ns windows, which the last ringing peak crosses or misses according to the phase.

Before the resize, the model's VCO followed the table's chord near lock, and the model locked 0.9 us earlier than the transistors at the fast corner at every phase. The fast corner's chord read 176.5 MHz/V against 170.6 MHz/V fitted at lock. Whether the slope in the model's table closes that gap is not known until the lock bench runs on the resized filter.

Start from en
-------------

.. list-table::
   :header-rows: 1

   * - Figure (ns from en)
     - typical
     - slow
     - fast
   * - Circuit: first clk edge
     - 7.60
     - 11.06
     - 5.86
   * - Circuit: fdiv edge out of reset
     - 2.20
     - 4.10
     - 1.42
   * - Circuit: first clocked fdiv edge, on clk edge 5
     - 29.67
     - 47.60
     - 21.09
   * - Model: ring start delay
     - 9.52
     - 14.03
     - 7.15

The ring makes its first edge within 12 ns of en at every corner. The ``vco_start`` row's 59 to 100 ns runs to the first period that is full-swing and within 10% of the settled one, not to the first edge. Each start delay is a few nanoseconds against the 7.8 ns phase steps, so the reference phase moves the lock time far more than the start does.

En-low pulse
------------

In the circuit, the filter's switches clear C1 with a time constant of 264 ns at typical (222 ns fast, 316 ns slow, from the discharge block run), so an en-low pulse shorter than about 1 us restarts the loop from a partly charged filter (*Design review*, case E13). The model now discharges each node with its measured time constant instead of clearing both at en low.

The ``model_en_pulse`` record (``make model-en-pulse``, that is ``signoff sim records/angleclock.toml model_en_pulse --corner typical --out build/model_en_pulse``) makes the block runs at the corner and runs the model from en at 100 ns, with its first ref edge at 20 ns as in the transistor ``lock_en_pulse`` deck, and en low from 20 us for 1 us or 200 ns. For the 200 ns pulse it also runs the model with both nodes cleared at once, as before. It ran at typical on the working tree of branch model at commit 3263a89 in 3.34 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - C1 left as en rises (V)
     - Lock after en rose (us)
   * - Transistors, 1 us pulse (record *Lock detector on the transistor loop*)
     -
     - 10.15
   * - Model, 1 us pulse
     - 0.016
     - 9.27
   * - Model, 200 ns pulse
     - 0.321
     - 6.07
   * - Model, 200 ns pulse, filter cleared at once
     - 0
     - 9.57

C1 left is vctrl at en fall (0.684 V) times exp(-t / 264 ns). In every run the model locked 10.17 us after the first en, as in the model bench's phase 0.

After a 1 us pulse the filter is practically empty, and the model relocks 0.88 us before the transistors. The relock starts with its first ref edge 20 ns after en, nearly the phase of the model bench's phases 12 and 13 (10.14 and 10.40 us from a cold start), and the 16 mV left on C1 moves the last ringing peak across the 0.5% band edge, which is the read-out's own spread of about 1 us (section Lock from enable). After a 200 ns pulse almost half the lock voltage is left, and the model relocks 3.5 us sooner than with a filter cleared at once. No transistor run with a 200 ns pulse was made, so the model's 6.07 us is not yet checked against the circuit.

Margins
-------

From the runs of section Runs (commit 70e4823):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - \|Kvco\| fitted at V_lock, kvco_mhz_per_v (MHz/V)
     - 169.14
     - 162.82
     - 170.56
   * - Chord of the table, kvco_chord_mhz_per_v (MHz/V)
     - 152.88
     - 163.02
     - 176.49
   * - Icp, icp_ua (uA)
     - 15.101
     - 10.295
     - 20.728
   * - R1 (kOhm)
     - 7.004
     - 7.625
     - 6.405
   * - C1, C2 (pF)
     - 128.53, 12.88
     - 141.33, 14.16
     - 115.74, 11.59
   * - Reset delay, up and dn (ns)
     - 0.430, 0.397
     - 0.666, 0.609
     - 0.325, 0.304
   * - fn, fn_khz (kHz)
     - 250.84
     - 193.80
     - 310.99
   * - Damping
     - 0.7094
     - 0.6561
     - 0.7243
   * - Crossover (kHz)
     - 355.4
     - 262.0
     - 446.4
   * - Phase margin (deg)
     - 53.18
     - 51.41
     - 53.60
   * - Sampled margin (deg)
     - 45.18
     - 45.52
     - 43.55

At typical fn and damping lie 0.34% above the design point of 250 kHz and 0.707, the ratio of the measured 15.10 uA to the sizing's 15 uA. The phase-margin row (at least 45 deg) is met at every corner. q = Icp \|Kvco\| R1^2 C1 / N is 0.855 of typical at slow and 1.042 at fast, so the slow corner sits at the bottom of the 0.85 to 1.5 band of the budget (record *Loop gain at the corners*). The sampled margin is under 45 deg at the fast corner, as the design review expects. No row of the specification holds it.

With the chord filter and the chord in the linearized loop, the same margins read 53.18, 52.60 and 54.77 deg (runs of commit c02f6f8). The same bench code on the chord filter, with the fitted slope, gave fn 263.82 kHz, damping 0.7461 and a margin of 54.15 deg at typical (commit 504e64b, ``build/sim_model_typical_old``).

Relock
------

The relock bench runs the model after its transistor run, from the same start: both filter nodes at V_lock + 20 mV, the first fdiv edge at the pre-run's first edge, and the first ref edge there too (no shift in these runs). Both settling times are read by ``angleclock.pll.settling``. The bench builds its model's VCO table from its own lock-voltage search, with points 40 mV apart around V_lock, so the slope run of the other benches does not enter it.

On the resized filter the bench ran at the three corners on commit 70e4823 (``signoff sim signoff/angleclock.toml relock --corner CORNER --out build/sim_relock_CORNER``), in 10.6, 8.9 and 9.8 CPU minutes, and every run exited 0:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - first_pulse_ns (ns)
     - Transistors, settle_us (us)
     - Model, model_settle_us (us)
     - model_error_pct (%)
     - ripple_mv (mV)
     - dummy_error_mv (mV)
   * - typical
     - 0.6799
     - 0.445
     - 2.5754
     - 2.4504
     - 4.855
     - 0.259
     - 0.372
   * - slow
     - 0.3544
     - 0.730
     - 3.3262
     - 3.3261
     - 0.002
     - 0.876
     - 6.019
   * - fast
     - 0.9114
     - 0.325
     - 2.0747
     - 2.0746
     - 0.001
     - 0.199
     - 3.615

The larger C1 slows the relock by 0.25 us at typical and slow and by 0.125 us at fast against the chord filter (2.3254, 3.0762 and 1.9497 us). The slow corner keeps 0.67 us of margin to the specification's 4 us, and the agreement row (20%) is met at every corner. At typical the model settles one reference window earlier than the transistors, and at slow and fast in the same window.

The figures below are from the chord filter, in the runs of commit f758906 with the model added, when the model stepped every 0.1 ns.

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

``tests/faults/loop_filter_r1_segment_skipped.patch`` wires the third R1 segment from the first segment's end, so R1 falls to two thirds. The patch was made again for the resized filter, whose segment lines changed. We ran the model bench on a copy of commit 29acef8 (``git archive``, with the built ``build/gds/vco.gds``) with the patch applied:

.. code-block:: sh

   patch -p1 < tests/faults/loop_filter_r1_segment_skipped.patch
   signoff sim signoff/angleclock.toml model --corner CORNER --out build/fault_model_CORNER

.. list-table::
   :header-rows: 1

   * - Corner
     - R1 (kOhm)
     - Damping
     - Phase margin (deg)
     - Sampled margin (deg)
     - Lock time, 16 phases (us)
   * - typical
     - 4.669
     - 0.473
     - 41.92
     - 35.38
     - 13.65
   * - slow
     - 5.084
     - 0.437
     - 39.48
     - 34.56
     - 14.55
   * - fast
     - 4.270
     - 0.483
     - 42.56
     - 34.40
     - 11.39

The runs took 2.15, 1.74 and 2.49 CPU minutes and exited 1, with the phase-margin row missed at every corner. The fault's ``[[fault]]`` entry names that row, and sign-off's own patching of it was not run.

Not run
-------

- ``signoff run`` was not run on this tree, so the fault entry has not run through sign-off's own patching.
- On the resized filter, the transistor lock bench, the ``model_en_pulse`` record and ``make crossings`` were not run. The sections Start from en (unchanged by the filter), En-low pulse and Crossings, except where named, hold figures of the chord filter.
- The relock runs with the first ref edge shifted (``make relock-start``) were not repeated with the model.
- ``make crossings`` was not rerun. The model bench alone ran at the four crossings, below, before the 16 phases and the start from en were added, so its lock times are of one phase.
- The relock bench was not rerun with the 1 ns model step to the end. A run at fast (``signoff sim signoff/angleclock.toml relock --corner fast``, commit 8039ec6) reached the bench's 20-minute time-out on 8 cores shared with other simulations before its model run, so the agreement row with the 1 ns step is unchecked.

Crossings
---------

On the resized filter the model bench ran at three crossings on commit 70e4823 (``signoff sim crossings/angleclock.toml model --corner CROSSING --out build/x_CROSSING``), in 1.9, 2.3 and 2.0 CPU minutes, and every run exited 0. ff_cold was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_bcs
     - ff_hot_low
     - ss_cold_bcs
   * - V_lock (V)
     - 0.531
     - 0.715
     - 0.430
   * - \|Kvco\| fitted, chord (MHz/V)
     - 138.66, 135.33
     - 152.39, 135.02
     - 180.97, 177.03
   * - Icp (uA)
     - 13.49
     - 15.56
     - 12.35
   * - R1 (kOhm), C1 (pF)
     - 6.405, 115.74
     - 6.405, 115.74
     - 6.279, 115.68
   * - fn (kHz)
     - 226.2
     - 254.7
     - 247.3
   * - Damping
     - 0.527
     - 0.593
     - 0.564
   * - Phase margin (deg)
     - 45.26
     - 48.75
     - 47.32
   * - Sampled margin (deg)
     - 39.10
     - 41.42
     - 40.37
   * - Lock time, 16 phases (us)
     - 11.24
     - 11.40
     - 10.01

The continuous-time margin stays at 45 deg or more at these crossings, but only by 0.26 deg at ss_hot_bcs, against 1.4 deg on the chord filter. With the specification's fn, damping and C2 = C1/10 fixed at typical, a filter sized on a larger \|Kvco\| has R1^2 C1 smaller in proportion, so q at any other corner falls by the ratio of the slope to the chord at typical (0.904). At ss_hot_bcs the slow transistors at 105 C lower Icp and \|Kvco\| while bcs passives lower R1 and C1, and q reaches 0.55 of typical there. No row of the specification is taken at the crossings, but the next change that lowers the loop gain at that crossing will take its margin under 45 deg.

The figures below are of the chord filter. The model bench ran once at each crossing of *Crossings* (*Design review of the plan*, R8), outside CI and on the same tree:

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
