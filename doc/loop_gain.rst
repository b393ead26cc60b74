Loop gain at the corners
========================

The filter is sized by the Holladay procedure at the typical lock point, so the loop at the other corners is judged by q = Icp \|Kvco\| R1^2 C1 / N, normalised to typical. The design holds q between 0.85 and 1.5 at every corner, where the continuous-time phase margin is 51 deg or more and the sampled margin 44 deg or more (*ANGLECLOCK architecture*, Budgets, Phase margin).

Method
------

Each row is printed by ``sizing/corners.py`` from the run folders of three benches at that corner:

- V_lock and \|Kvco\| from ``vco_tune`` (vctrl_lock_v and kvco_mhz_per_v). The bench's Kvco is the chord between the two control steps, VDD/11 apart, that bracket 64 MHz.
- Icp from ``pump_sweep``, the mean of the source and sink currents interpolated at V_lock.
- R1, C1 and C2 from the geometry in the filter netlist, through the kit equations of ``sizing/kit.py`` at the corner's passives and temperature (rppd typ, wcs at -40 C, bcs at 105 C; cap_cmim typ, wcs, bcs).
- The continuous-time margin from ``loop.phase_margin``. The sampled margin takes the PFD's hold as a pure delay of Tref/2 = 62.5 ns, exp(-s Tref/2), on the same open loop (``loop.sampled_margin``), which is the usual approximation of the zero-order hold and not the exact sampled form.
- The relock settling time from ``relock`` where it was run on the same netlist.

The table was written by::

   python3 sizing/corners.py --vco 'build/tuning/base_vco_tune_{corner}' \
       --pump 'build/tuning/base_pump_sweep_{corner}' --relock 'build/tuning/base_relock_{corner}' \
       --filter FIRST_CUT_FILTER --record TABLE

First cut
---------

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

Direction for the slow corner
-----------------------------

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
