Crossings
=========

The three sign-off corners move process, supply, temperature and passives together. The worst VCO frequency at zero control, the lowest floor and the loop's damping can fall between them, so the short VCO and pump benches are run once, outside CI, at four crossings of the specification's ranges:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - res, cap
     - hbt
   * - ss_hot_bcs
     - ss
     - 1.08
     - 105
     - bcs
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 105
     - bcs
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - wcs

The two ss crossings set the passives against the transistors. The two ff crossings keep the passives of the fast corner (bcs), because low rppd and cap_cmim values make the ring faster still, which is the side that f(0) and the upper VCO row care about. The design contains no HBT, so its corner has no effect and follows the process.

Configuration
-------------

The crossings live in ``crossings/angleclock.toml`` and not under ``signoff/``, because CI runs every configuration there whole. It has the same ``[library]`` cells and ``[spice]`` options as the project's configuration and the benches vco_tune, vco_start and pump_sweep with the same decks and post-scripts. Its name is ``angleclock_crossings``, so that its default run folders stay apart from those of the project's configuration.

signoff accepts this configuration with no included limits and no rows. ``signoff validate crossings/angleclock.toml`` passes, and ``signoff sim crossings/angleclock.toml vco_tune --corner ss_hot_bcs`` runs the bench and prints its figures. With no rows it judges nothing, so the figures below were held to the specification's limits by reading. Note that ``signoff sim`` shortens its printed line of a long bench, so the figures are taken from each post-script's own log.

The figures below were made by ``crossings/run.sh``, which ``make crossings`` runs. The script runs the three benches at each crossing (two crossings at a time, one ngspice run each) with ``signoff sim crossings/angleclock.toml vco_tune vco_start pump_sweep --corner CROSSING -j 1 --out build/crossings/CROSSING``. It writes the printed figures of each bench to ``build/crossings/CROSSING.BENCH.txt`` and all of them to ``build/crossings/figures.csv``.

Results
-------

Every figure below is from one run of ``crossings/run.sh`` on the schematic netlists of commit d7c0dc1, with ``spice/``, ``bench/`` and ``angleclock/`` equal to that commit. The pump was therefore the committed one, before any change to its charge injection.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_bcs
     - ff_cold
     - ff_hot_low
     - ss_cold_bcs
   * - f at 0.2 V, f_ctrl_low_mhz (MHz)
     - at least 72
     - 124.4
     - 226.7
     - 179.4
     - 106.5
   * - f at VDD - 0.25 V, f_ctrl_high_mhz (MHz)
     - at most 56
     - 42.4
     - 42.1
     - 49.2
     - 34.0
   * - Floor, f_min_mhz (MHz)
     - at least 20
     - 41.5
     - 41.9
     - 41.4
     - 34.0
   * - f(0), f_step00_mhz (MHz)
     - no row
     - 148.6
     - 267.1
     - 214.0
     - 135.1
   * - Lock point, vctrl_lock_v (V)
     - no row
     - 0.600
     - 0.885
     - 0.741
     - 0.460
   * - Gain at lock, kvco_mhz_per_v (MHz/V)
     - no row
     - -137.2
     - -202.7
     - -192.2
     - -167.6
   * - Start-up, start_ns (ns)
     - at most 500
     - 67.9
     - 53.9
     - 60.1
     - 73.6
   * - Pump source, source_ua (uA)
     - no row
     - 13.60
     - 20.35
     - 15.86
     - 12.37
   * - Source deviation, source_dev_pct (%)
     - within 10
     - 1.50
     - 0.92
     - 1.36
     - 0.48
   * - Pump sink, sink_ua (uA)
     - no row
     - 13.77
     - 20.53
     - 15.89
     - 12.50
   * - Sink deviation, sink_dev_pct (%)
     - within 10
     - 3.86
     - 5.42
     - 3.88
     - 3.99

The pump currents are taken at the middle of the headroom range, and the deviation is the largest over vctrl from 0.25 V to VDD - 0.3 V against that current. The sink's largest deviation lies at 0.25 V at every crossing. Start-up is the later of the two starts (control at 0 V and at the supply), and the start with control at the supply is the slower one at every crossing.

No crossing misses a limit. The closest figures are:

- f at VDD - 0.25 V at ff_hot_low, 49.2 MHz against at most 56 MHz. The PMOS threshold is near 0.25 V at ff and 105 C, so the control leg still conducts 0.25 V below a low supply and adds about 8 MHz to the floor.
- The sink deviation at ff_cold, 5.4% against 10%.
- f at 0.2 V at ss_cold_bcs, 106.5 MHz against at least 72 MHz.

f(0) has no row of its own. Its highest value, 267 MHz at ff_cold, is the divider's input limit, and the budget in *ANGLECLOCK architecture* (section Budgets) asks that the divider toggle at 1.3 times it (347 MHz). The divider was not run as part of this record. The note *Divider failed at low input frequency when hot* reports division by exactly 8 up to 1 GHz at ff, 1.32 V and -40 C from its block testbench.

Not run
-------

- The loop model is not built yet, so its bench was not run at the crossings, and the damping at the crossings is not known.
- The lock, relock, offset and power-down benches were not run at the crossings, because they are not the blocks' shortest benches.
- The benches ran on the schematic netlists. The VCO is not drawn yet, so no extracted run was made.
