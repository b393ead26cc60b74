Loop gain at the corners
========================

The filter is sized by the Holladay procedure at the typical lock point, so the loop at the other corners is judged by q = Icp \|Kvco\| R1^2 C1 / N, normalised to typical. The budget holds q between 0.85 and 1.5 at every corner, where the continuous-time phase margin is 51 deg or more and the sampled margin 44 deg or more (*ANGLECLOCK architecture*, Budgets, Phase margin). The specification's phase-margin row (at least 45 deg) is taken on the loop model's linearized loop (record *Loop model*), so the margins below are a record from the transistor benches and not that row. The model bench, from its own block runs, gives the same margins within 0.03 deg.

Filter on the slope at lock
---------------------------

The filter is now sized by the Holladay procedure at 187.60 MHz/V, the slope of f(vctrl) fitted over 20 mV either side of the typical lock point by the model bench's block runs on the VCO with the 139 um floor resistor (Icp 15 uA, N 8, fn 250 kHz, damping 0.707, C2 = C1/10). It was first sized at 152.9 MHz/V, the chord of ``vco_tune`` across the lock point, which ran the loop at 263.8 kHz and damping 0.746 (*Design review*, case E6, and note *Loop filter sized on a chord of the VCO table*).

.. list-table::
   :header-rows: 1

   * - Element
     - Cells
     - Typical value
   * - R1
     - 3 rppd, w=1u l=7.920u b=0, in series
     - 6.31 kOhm
   * - C1
     - 30 cap_cmim, 56.230 um square, in parallel
     - 142.6 pF
   * - C2
     - 3 cap_cmim of the same cell
     - 14.26 pF

Each cap_cmim cell holds 4.75 pF, under the kit's 8 pF limit. ``sizing/loop.py`` holds the slope as ``KVCO_HZ_PER_V``, ``python3 sizing/size.py`` prints the cells for it, and ``tests/test_loop_filter.py`` holds the netlist within 1% of the Holladay values, which keeps fn within 0.5% and damping within 1.5% of the design point. When the VCO changes, the model bench's kvco_mhz_per_v at typical is copied into ``sizing/loop.py`` and the filter is resized if the test then fails.

The model bench gave these figures on commit 70e4823 (``signoff sim signoff/angleclock.toml model --corner CORNER --out build/sim_model_CORNER``). R1 and C1 are the bench's own AC readings, and Icp and \|Kvco\| are taken at each corner's own V_lock.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - \|Kvco\| fitted (MHz/V)
     - Icp (uA)
     - R1 (kOhm)
     - C1 (pF)
     - q / q(typical)
     - fn (kHz)
     - Damping
     - Phase margin (deg)
     - Sampled margin (deg)
   * - typical
     - 0.680
     - 169.14
     - 15.10
     - 7.004
     - 128.5
     - 1.000
     - 250.8
     - 0.709
     - 53.2
     - 45.2
   * - slow
     - 0.354
     - 162.82
     - 10.30
     - 7.625
     - 141.3
     - 0.855
     - 193.8
     - 0.656
     - 51.4
     - 45.5
   * - fast
     - 0.911
     - 170.56
     - 20.73
     - 6.405
     - 115.7
     - 1.042
     - 311.0
     - 0.724
     - 53.6
     - 43.6

The fitted slope is flatter across the corners than the chord (162.8 to 170.6 MHz/V against 152.9 to 176.5), so q now falls to 0.855 at the slow corner, at the bottom of the 0.85 to 1.5 band, and rises only to 1.042 at fast. The continuous-time margin is 51.4 deg or more at every corner. The sampled margin at fast stays at 43.6 deg.

The relock bench on the same commit settled in 2.5754, 3.3262 and 2.0747 us at typical, slow and fast, against 2.3254, 3.0762 and 1.9497 us on the chord filter, with the larger C1 (record *Loop model*, section Relock).

The sections below were run on the chord filter (R1 7.75 kOhm, C1 116.2 pF, C2 11.6 pF) and are kept as its record. ``sizing/corners.py`` still reads the chord of ``vco_tune``, so its table is not the loop gain at lock.

Method
------

Each row is printed by ``sizing/corners.py`` from the run folders of three benches at that corner:

- V_lock and \|Kvco\| from ``vco_tune`` (vctrl_lock_v and kvco_mhz_per_v). The bench's Kvco is the chord between the two control steps, VDD/11 apart, that bracket 64 MHz.
- Icp from ``pump_sweep``, the mean of the source and sink currents interpolated at V_lock in the bench's 50 mV table.
- R1, C1 and C2 from the geometry in the filter netlist (R1 7.75 kOhm, C1 116.2 pF, C2 11.6 pF at typical), through the kit equations of ``sizing/kit.py`` at the corner's passives and temperature (rppd typ, wcs at -40 C, bcs at 105 C; cap_cmim typ, wcs, bcs).
- The continuous-time margin from ``loop.phase_margin``. The sampled margin takes the PFD's hold as a pure delay of Tref/2 = 62.5 ns, exp(-s Tref/2), on the same open loop (``loop.sampled_margin``), which is the usual approximation of the zero-order hold and not the exact sampled form.
- The relock settling time (settle_us) from ``relock`` on the same netlist.

Runs
----

Every figure in this section and the next ran on a copy of the working tree of commit 4f5ed22, with no change, so every bench simulated the extracted drawn VCO and the schematic netlists of the other blocks. The benches ran one ngspice process each, two at a time:

.. code-block:: sh

   signoff sim signoff/angleclock.toml vco_tune --corner CORNER -j 1 --out build/vco_tune_CORNER
   signoff sim signoff/angleclock.toml pump_sweep --corner CORNER -j 1 --out build/pump_sweep_CORNER
   signoff sim signoff/angleclock.toml relock --corner CORNER -j 1 --out build/relock_CORNER
   python3 sizing/corners.py --vco 'build/vco_tune_{corner}' --pump 'build/pump_sweep_{corner}' \
       --relock 'build/relock_{corner}' --record build/loop_gain/table.rst

with CORNER each of typical, slow and fast. They took these CPU minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - vco_tune
     - 5.7
     - 4.1
     - 7.3
   * - pump_sweep
     - 0.02
     - 0.02
     - 0.02
   * - relock
     - 8.6
     - 8.4
     - 8.9

Every ``vco_tune`` and ``pump_sweep`` run exited 0. Every ``relock`` run exited 1, because its model_agreement row printed no figure (the loop model was not built then); its settling and ripple rows printed figures and were met.

Results
-------

The table below is ``sizing/corners.py``'s record of these runs (``build/loop_gain/table.rst``), copied unchanged:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - \|Kvco\| (MHz/V)
     - Icp (uA)
     - R1 (kOhm)
     - C1 (pF)
     - q / q(typical)
     - Phase margin (deg)
     - Sampled margin (deg)
     - Relock settle (us)
   * - typical
     - 0.684
     - 152.9
     - 15.10
     - 7.748
     - 116.2
     - 1.000
     - 53.2
     - 45.2
     - 2.325
   * - slow
     - 0.355
     - 163.1
     - 10.30
     - 8.436
     - 127.8
     - 0.948
     - 52.6
     - 46.2
     - 3.076
   * - fast
     - 0.918
     - 176.5
     - 20.72
     - 7.085
     - 104.6
     - 1.193
     - 54.8
     - 43.6
     - 1.824

q stays inside 0.85 to 1.5 of typical at both other corners (0.948 at slow, 1.193 at fast), and the continuous-time margin is 52.6 deg or more at every corner, above 45 deg.

The sampled margin is 45.2 deg at typical and 46.2 deg at slow, but 43.6 deg at fast, 0.4 deg under the 44 deg that the budget expects inside the q band. The fast corner's crossover is 499 kHz (355 kHz at typical), because its bcs passives lower R1 and C1 while its pump current and \|Kvco\| rise, and the hold delay then costs more phase. No row of the specification holds the sampled margin. The relock runs, which carry the sampled loop's real damping, settled at every corner within the specification's 4 us.

The relock runs at the three corners printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock, vlock_v (V)
     - First PFD pulse, first_pulse_ns (ns)
     - Settling, settle_us (us)
     - Ripple, ripple_mv (mV)
     - \|dummy - out\|, dummy_error_mv (mV)
   * - typical
     - 0.6789
     - 0.445
     - 2.325
     - 0.196
     - 0.332
   * - slow
     - 0.3541
     - 0.731
     - 3.076
     - 0.580
     - 6.152
   * - fast
     - 0.9095
     - 0.325
     - 1.824
     - 0.158
     - 3.640

Settling is met at every corner against the specification's 4 us (margin 1.675, 0.924 and 2.176 us), and ripple against its 8 mV. The slow corner's 3.076 us leaves the least margin.

Check of the chord
------------------

The chord of ``vco_tune`` spans 0.109 V at typical, so it can differ from the slope at the lock point. The relock bench finds V_lock from three VCO points 40 mV apart about its first estimate (``angleclock.vlock``), with the same divider and clock load. Its last VCO run stays in each relock folder (``vco_fine.sp`` and ``vco_points.wrdata``). Reading those waveforms with ``angleclock.measure.frequency`` over the windows that ``angleclock.vlock`` uses gave these points; this reading is a check by hand and not a bench or a committed script:

.. list-table::
   :header-rows: 1

   * - Corner
     - Points (V)
     - Frequencies (MHz)
     - Slope of the interval holding V_lock (MHz/V)
     - vco_tune chord (MHz/V)
   * - typical
     - 0.665, 0.705, 0.745
     - 66.43, 59.76, 53.95
     - 166.7 (0.665 to 0.705 V)
     - 152.9
   * - slow
     - 0.293, 0.333, 0.373
     - 73.98, 67.41, 60.89
     - 162.9 (0.333 to 0.373 V)
     - 163.1
   * - fast
     - 0.907, 0.947, 0.987
     - 64.40, 58.07, 52.87
     - 158.3 (0.907 to 0.947 V)
     - 176.5

The chord reads 8% low at typical and 11% high at fast against these 40 mV slopes, and agrees at slow. With the 40 mV slopes in place of the chords (Icp, R1 and C1 as above), q comes to 0.87 of typical at slow and 0.98 at fast, so the slow corner sits close to the 0.85 bound. The continuous-time margin stays at 52.6 deg or more and the sampled margin at 43.6 deg or more at every corner. The filter was sized for the chord at typical (152.9 MHz/V), so the typical loop gain is about 9% above its design value.

Not run
-------

- When these runs were made the loop model was not built. The specification's phase-margin row is now printed by the model bench (record *Loop model*).
- No mismatch was run.
- The loop gain was not computed at the crossings.

Earlier record
--------------

The sections below are the first cut's record (schematic with wire loads, before the VCO was drawn and the filter resized), kept because the note *Slow corner's loop gain below the phase-margin plan* cites its hand runs. Its figures are replaced by those above.

First cut (replaced)
--------------------

Every figure below comes from the schematic of the first cut (commit e93f865, working tree of 2026-12-23 before any change to ``spice/``), with its wire-load estimates in ``spice/vco.spice``. The runs were ``signoff sim signoff/angleclock.toml vco_tune --corner X -j 1 --out build/tuning/base_vco_tune_X``, the same for ``pump_sweep`` into ``build/tuning/base_pump_sweep_X``, and ``relock`` at the slow corner into ``build/tuning/base_relock_slow``. The relock runs at typical and fast were not made on this netlist, so they are left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - \|Kvco\| (MHz/V)
     - Icp (uA)
     - R1 (kOhm)
     - C1 (pF)
     - q / q(typical)
     - Phase margin (deg)
     - Sampled margin (deg)
     - Relock settle (us)
   * - typical
     - 0.698
     - 169.4
     - 15.10
     - 6.969
     - 129.2
     - 1.000
     - 53.2
     - 45.2
     - not run
   * - slow
     - 0.336
     - 126.4
     - 10.27
     - 7.587
     - 142.1
     - 0.662
     - 47.9
     - 43.1
     - 3.700
   * - fast
     - 0.938
     - 206.6
     - 20.71
     - 6.373
     - 116.3
     - 1.260
     - 55.2
     - 43.4
     - not run

The slow corner's q is 0.66, under the 0.85 bound, and its relock takes 3.70 us against the 4 us row. Three factors multiply at the slow corner:

- the pump gives 0.68 of its typical current, as its reference (VDD - Vsg)/R is meant to;
- R1^2 C1 is 1.30 of typical (wcs passives);
- \|Kvco\| at lock is 0.75 of typical.

The last factor is the ring's. At the slow corner the ring needs about 13.9 uA in the mirror for 64 MHz, against 9.1 uA at typical (DC operating points of the VCO with its mirror current measured, against the ``vco_tune`` frequencies). A current-starved stage must swing its node by about a threshold before the next stage takes over, and Vtn + \|Vtp\| is about 0.8 V at the slow corner against 0.6 V at typical, so every MHz costs more current. The control leg's 14.6 kOhm degeneration then sets almost the same dI/dV at every corner, and the ring's smaller df/dI carries straight into \|Kvco\|.

The fast corner's q is 1.26, inside the bound. Its lock point (0.94 V) sits near the knee where the control leg turns off, and the chord Kvco there depends on where the 64 MHz point falls between the two bracketing steps (see below).

First cut: direction for the slow corner
----------------------------------------

Less degeneration makes the leg's dI/dV follow the control PMOS's weak-inversion gm, which is highest at the slow corner because its lock current is largest and its thermal voltage smallest. A larger floor puts the typical and fast lock points closer to the knee, where the control leg's current and gm are small. We tried this on the first-cut ring (with its wire loads) by hand runs of the ``vco_tune`` deck with Rc shortened from 28 um to 8 um, the floor resistor from 165 um to 126 um, and the control PMOS at W = 8 um, L = 2 um. These runs used the first-cut filter and the first-cut pump sweep, and are not signoff runs (``build/tuning/explore/vco_tune_m1_X``).

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0.2 V) (MHz)
     - f(VDD - 0.25 V) (MHz)
     - Floor (MHz)
     - f(0) (MHz)
     - V_lock (V)
     - Chord \|Kvco\| (MHz/V)
     - q / q(typical)
   * - typical
     - 177.5
     - 49.0
     - 48.9
     - 217.1
     - 0.730
     - 162.6
     - 1.000
   * - slow
     - 96.4
     - 30.0
     - 30.0
     - 128.1
     - 0.386
     - 172.8
     - 0.947
   * - fast
     - 270.3
     - 53.8
     - 50.9
     - 319.2
     - 0.967
     - 94.7
     - 0.600

The slow corner's q reaches 0.95. The fast corner's chord reads 94.7 MHz/V because its lock point falls just above the step at 0.96 V and the chord runs into the floor. The local slope at 0.967 V from the DC model of the same sizes is about 135 to 140 MHz/V, which gives q near 0.9, but that is an estimate and not a bench figure. The bench's chord is too coarse to judge q where the lock point sits at the knee, so the local slope must come from a finer run (the relock bench's three points 40 mV apart) before these sizes are taken.

These sizes were not put into ``spice/vco.spice``. The drawn VCO was finished on the first-cut sizes at the same time, and it moves every lock point down (9.7% slower at 0.2 V at the slow corner against the schematic with wire loads), so the sizes must be chosen again on the netlist that the layout now matches. The relock, vco_start and powerdown benches were not run on them, and the filter was not resized.
