Crossings
=========

The three sign-off corners move process, supply, temperature and passives together. The worst VCO frequency at zero control, the lowest floor and the loop's damping can fall between them, so the short VCO and pump benches are run once, outside CI, at four crossings of the specification's ranges, as the specification asks before the corners count as closed (*Design review*, case R8):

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

The crossings live in ``crossings/angleclock.toml`` and not under ``signoff/``, because CI runs every configuration there whole. It has the same ``[library]`` cells, the same ``layout`` key for the drawn VCO and the same ``[spice]`` options as the project's configuration, and the benches vco_tune, vco_start, pump_sweep and pump_follower with the same decks and scripts. Its name is ``angleclock_crossings``, so that its default run folders stay apart from those of the project's configuration.

The configuration includes no limits and has no rows, so signoff judges nothing at the crossings. The figures below were held to the specification's limits (the rows of the project's configuration) by reading, and the margins were computed from the printed figures. ``signoff sim`` shortens its printed line of a long bench, so the figures are taken from each post-script's or command's own log.

``crossings/run.sh``, which ``make crossings`` runs, runs the four benches at each crossing, two crossings at a time and one ngspice run each, with ``signoff sim crossings/angleclock.toml vco_tune vco_start pump_sweep pump_follower --corner CROSSING -j 1 --out build/crossings/CROSSING``. It writes the printed figures of each bench to ``build/crossings/CROSSING.BENCH.txt`` and all of them to ``build/crossings/figures.csv``, and exits non-zero if any run fails.

Run
---

Every figure below is from one run of ``make crossings JOBS=2`` on a copy of the working tree of commit 4f5ed22, with no change, so every bench simulated the extracted drawn VCO and the schematic netlists of the other blocks (the resized control leg, the pump with its dummy branch and complementary follower). ``make layout`` ran first and rewrote ``build/gds/vco.gds`` with the same geometry. The run took 20.4 minutes of wall time and 38.0 CPU minutes in all.

``make crossings`` exited with an error, because pump_follower failed at ff_cold (below). The other fifteen bench runs finished.

The record of the first cut (schematic netlists of commit d7c0dc1, before the VCO was drawn and before the pump's dummy branch) is replaced by this one.

Rows of the specification
-------------------------

Each cell gives the figure and its margin to the specification's limit (positive is met).

.. list-table::
   :header-rows: 1

   * - Row, figure
     - Specification's limit
     - ss_hot_bcs
     - ff_cold
     - ff_hot_low
     - ss_cold_bcs
   * - vco_reach_high, f at 0.2 V, vco_tune.f_ctrl_low_mhz (MHz)
     - at least 72
     - 116.19 (+44.19)
     - 260.16 (+188.16)
     - 178.41 (+106.41)
     - 108.26 (+36.26)
   * - vco_reach_low, f at VDD - 0.25 V, vco_tune.f_ctrl_high_mhz (MHz)
     - at most 56
     - 42.71 (+13.29)
     - 47.23 (+8.77)
     - 51.74 (+4.26)
     - 34.64 (+21.36)
   * - vco_floor, vco_tune.f_min_mhz (MHz)
     - at least 20
     - 42.40 (+22.40)
     - 47.13 (+27.13)
     - 48.45 (+28.45)
     - 34.64 (+14.64)
   * - vco_startup, vco_start.start_ns (ns)
     - at most 500
     - 78.51 (+421.49)
     - 53.76 (+446.24)
     - 61.05 (+438.95)
     - 84.62 (+415.38)
   * - pump_follower_stability, pump_follower.overshoot_pct (%)
     - at most 20
     - 0.009 (+19.99)
     - 0.035 (+19.97), after the search was mended (below)
     - 0.065 (+19.94)
     - 0.000 (+20.00)

Met: every row at all four crossings, pump_follower_stability at ff_cold only after the mend below.

In the run above, the pump_follower bench at ff_cold stopped before its own deck. It first finds the crossing's lock voltage from three VCO points (``angleclock.vlock``), and that VCO run, with its 0.25 ns maximum step, stopped on ngspice's 'Timestep too small' at 508.6 ns with trouble at node vctrl. With a 0.1 ns step the coarse points (0.264, 0.660 and 1.056 V) ran, but the parabola through them put the lock point at 0.940 V, and the fine points 40 mV apart about it gave 59.12 to 49.55 MHz, which do not bracket 64 MHz, so the search gave up. The floor bends the curve near the supply, where this crossing locks (note *Lock-voltage search missed at ff_cold*).

The search was mended: the VCO-point run takes the 0.1 ns maximum step that the vco_tune, relock and lock decks take, and a fine window that misses 64 MHz moves along the straight line through its outer points, at most three windows. ``signoff sim crossings/angleclock.toml pump_follower --corner ff_cold -j 1`` on the working tree of commit 4f5ed22 with that change (3.6 CPU minutes) found the lock point at 0.874 V in its second window and gave overshoot_pct 0.035, step gain 0.9816 and \|dummy - out\| 1.93 mV. The other fifteen runs above were not repeated with the mended search; their VCO benches do not use it, and pump_follower at the three other crossings found its lock point in the first window.

The closest figures are f at VDD - 0.25 V at ff_hot_low, 51.74 MHz against at most 56 MHz (7.6% of the limit), where the PMOS threshold is lowest and the control leg still conducts 0.25 V below a low supply, and the floor at ss_cold_bcs, 34.64 MHz against at least 20 MHz.

Other figures
-------------

These figures have no row of the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
     - ss_hot_bcs
     - ff_cold
     - ff_hot_low
     - ss_cold_bcs
   * - f(0), vco_tune.f_max_mhz (MHz)
     - divider input (below)
     - 143.41
     - 311.46
     - 217.34
     - 142.82
   * - Lock point, vco_tune.vctrl_lock_v (V)
     - none
     - 0.534
     - 0.883
     - 0.720
     - 0.432
   * - Gain at lock, vco_tune.kvco_mhz_per_v (MHz/V)
     - none
     - -135.33
     - -167.44
     - -135.01
     - -177.06
   * - VCO supply at lock, vco_tune.supply_lock_ua (uA)
     - none
     - 49.02
     - 63.54
     - 52.50
     - 50.90
   * - Start with control at 0 V, vco_start.start_low_ns (ns)
     - none
     - 33.87
     - 8.76
     - 12.66
     - 25.77
   * - Start with control at the supply, vco_start.start_high_ns (ns)
     - none
     - 78.51
     - 53.76
     - 61.05
     - 84.62
   * - Pump source, pump_sweep.source_ua (uA)
     - none
     - 13.59
     - 20.36
     - 15.86
     - 12.34
   * - Source deviation, pump_sweep.source_dev_pct (%)
     - within 10 (*Design review*, case R7)
     - 1.48 at 0.78 V
     - 1.18 at 1.02 V
     - 1.38 at 0.78 V
     - 0.68 at 0.78 V
   * - Pump sink, pump_sweep.sink_ua (uA)
     - none
     - 13.38
     - 19.68
     - 15.21
     - 12.41
   * - Sink deviation, pump_sweep.sink_dev_pct (%)
     - within 10 (*Design review*, case R7)
     - 4.13 at 0.25 V
     - 6.47 at 0.25 V
     - 4.39 at 0.25 V
     - 4.07 at 0.25 V
   * - Source against sink, pump_sweep.mismatch_pct (%)
     - none
     - +1.51
     - +3.46
     - +4.28
     - -0.56
   * - Follower's lock point, pump_follower.vlock_v (V)
     - none
     - 0.530
     - not measured
     - 0.713
     - 0.430
   * - Follower's step gain at lock, pump_follower.step_gain
     - at least 0.8 (the bench's own check)
     - 0.947
     - not measured
     - 0.952
     - 0.954
   * - Follower's settling at lock, pump_follower.settle_ns (ns)
     - none
     - 37.2
     - not measured
     - 40.3
     - 25.2
   * - Follower's range, step gain at least 0.8
     - covers the lock point
     - 0.25 to 0.75 V (0.74 at 0.83 V)
     - not measured
     - 0.25 to 0.75 V (0.79 at 0.83 V)
     - 0.25 to 0.83 V

The pump currents are taken at the middle of the headroom range, and each deviation is the largest over vctrl from 0.25 V to VDD - 0.3 V against that current. Both currents stay within 10% of their own crossing's current at every crossing; the largest deviation is the sink's at 0.25 V at ff_cold, 6.47%. Start-up is the later of the two starts, and the start with control at the supply is the slower one at every crossing.

The follower's range is read from the bench's information sweep (centres 0.25 V to VDD - 0.25 V, 0.1 V apart). At ss_hot_bcs and ff_hot_low the step gain falls under 0.8 at VDD - 0.25 V (0.83 V), above each crossing's lock point (0.53 and 0.71 V). Between 0.75 V and 0.83 V the range was not resolved.

f(0) has no row of its own. Its highest value, 311.5 MHz at ff_cold, is the divider's highest input frequency, and the budget in *ANGLECLOCK architecture* (section Budgets) asks that the divider toggle at 1.3 times it (405 MHz). The divider was not run as part of this record. The note *Divider failed at low input frequency when hot* reports division by exactly 8 up to 1 GHz at ff, 1.32 V and -40 C from its block testbench.

Not run
-------

- pump_follower at ff_cold failed in the ``make crossings`` run (above); its figure is from the one run after the search was mended, and ``make crossings`` was not run whole again.
- The loop model was not part of this ``make crossings`` run. Its bench ran once at each crossing afterwards, on its own (record *Loop model*, section Crossings): the continuous phase margin stays above 45 deg at every crossing, by 1.4 deg at ss_hot_bcs, where the damping falls to 0.55. ``make crossings`` now runs the model bench too, and has not been run whole since.
- The lock, relock, offset and power-down benches were not run at the crossings, because they are not the blocks' shortest benches. The mean of \|dummy - out\| that relock prints was therefore not recorded at the crossings.
- The divider was not run at the crossings.
- Mismatch was not run; every figure is from the nominal netlists.

After the circuit repairs
-------------------------

The tables above come from the design before the floor resistor was lengthened (Design review, case E5), the follower was widened (case F3) and the filter was resized on the VCO's slope (case E6). ``make crossings`` was not rerun whole on the merged design of commit aba901f; it ran whole on the 139 um floor resistor (section below). The benches that the repairs touch were run at the crossings on each repair's own branch:

- ``vco_ends`` at ff_hot_low over 20 seeds (``make vco-mismatch-crossing``, commit 125b316): f(VDD - 0.25 V) 47.06 MHz on the nominal run and 51.66 MHz at the worst seed, against 56 MHz, and 53.21 MHz at the worst seed on the final layout (commit aba901f, record *VCO mismatch spread*).
- ``pump_follower`` and ``pump_sweep`` at the four crossings (commit 63295b0): dummy follows at every level from 0.25 V to VDD - 0.25 V, with the lowest step gain 0.827 at ss_hot_bcs at 0.83 V, and both pump currents stay within 6.67% (record *Pump sweep*). The follower's range paragraph above is superseded.
- ``model`` at ss_hot_bcs, ff_hot_low and ss_cold_bcs (commit 70e4823): phase margin 45.26, 48.75 and 47.32 deg. No row of the specification is taken at the crossings, and the 0.26 deg above 45 at ss_hot_bcs is the closest figure.

On the 139 um floor resistor
----------------------------

``JOBS=4 make crossings`` ran whole on the tree of commit 065f61e (the 139 um floor resistor, the filter resized on 187.60 MHz/V, the widened follower), with every bench on the extracted drawn VCO and the schematic netlists of the other blocks. Every crossing's ``signoff sim`` exited 0. The figures are read from ``build/crossings/figures.csv``; the CPU time was not measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_bcs
     - ff_cold
     - ff_hot_low
     - ss_cold_bcs
   * - f(0.2 V), MHz (row at least 72)
     - 117.145
     - 268.186
     - 180.733
     - 109.774
   * - f(VDD - 0.25 V), MHz (row at most 56)
     - 39.225
     - 41.165
     - 45.425
     - 31.551
   * - floor, MHz (row at least 20)
     - 38.903
     - 41.065
     - 41.971
     - 31.550
   * - f(0), MHz (f_max_mhz)
     - 146.268
     - 323.619
     - 222.502
     - 147.265
   * - start, ns (row at most 500)
     - 81.16
     - 57.11
     - 64.47
     - 89.14
   * - source / sink deviation, % (at most 10)
     - 3.805 / 4.232
     - 1.911 / 6.673
     - 3.508 / 4.581
     - 1.188 / 4.137
   * - follower overshoot at lock / 0.25 V / VDD - 0.25 V, % (at most 20)
     - 1.531 / 0.281 / 0.036
     - 2.803 / 0.342 / 0.019
     - 0.199 / 0.528 / 0.013
     - 2.380 / 0.000 / 0.843
   * - model V_lock, V
     - 0.5153
     - 0.8492
     - 0.6819
     - 0.4214
   * - model Icp, uA
     - 13.484
     - 20.072
     - 15.565
     - 12.340
   * - model \|Kvco\| at lock, MHz/V
     - 150.90
     - 231.55
     - 184.47
     - 193.88
   * - model lock time, us (at most 25)
     - 12.09
     - 9.64
     - 11.49
     - 10.47
   * - continuous / sampled margin, deg
     - 44.96 / 38.89
     - 54.74 / 43.33
     - 49.95 / 42.11
     - 46.82 / 40.05
   * - fn, kHz / damping
     - 224.03 / 0.5217
     - 338.68 / 0.7732
     - 266.12 / 0.6197
     - 242.99 / 0.5548

Every figure that a row of the specification names holds at every crossing, except the continuous phase margin at ss_hot_bcs, 44.96 deg, 0.04 deg under the 45 deg that the row asks at the three corners. No row is taken at the crossings, but the budget of *ANGLECLOCK architecture* (Budgets, Phase margin) holds q = Icp \|Kvco\| R1^2 C1 / N between 0.85 and 1.5 of typical at every corner and crossing, and q is four times the damping squared. With the model's damping, q / q(typical) is 0.541 at ss_hot_bcs, 0.612 at ss_cold_bcs, 0.763 at ff_hot_low and 1.188 at ff_cold, and 0.822 at the slow corner (damping 0.6431) and 1.084 at fast. The spread comes mostly from the pump current, 10.29 uA at slow and 12.34 to 20.07 uA at the crossings against 15.10 at typical, because the bias reference sets (VDD - Vsg) / R. The figure is listed in ``signoff/pending`` as ``loop_gain_budget``. At 126 um with the filter of commit 70e4823 the same crossing gave 45.26 deg.

The nominal f(0) at ff_cold is 323.6 MHz, above the 311 MHz that the plan's divider target starts from; the divider's speed target takes the worst of 20 seeds at each crossing.
