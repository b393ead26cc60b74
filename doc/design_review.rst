Design review
=============

The plan in *ANGLECLOCK architecture* was read against the specification by reviewers who had no part in it, and a second reading added one case on the lock detector (L1). After the first cut, the changed plan (self-biased floor reference, steered pump with a dummy follower, filter resized to the measured Kvco, layout, CI budget) was read again by one reviewer, with the first cut's measured figures in hand (cases D1 to D8). The built loop was then read by three reviewers, one on the netlists and the layout, one on the benches and measurement code and one on the model and the detector (cases E1 to E13). The R, L and D cases were worked by reading and arithmetic, with no simulation, and the E cases also with the project's pytest and Icarus benches and scratch copies of the detector RTL. The table keeps the failing case, its severity, the fix, and the test or run that covers it. Every part that a case names is built. The review of the modes plan (cases F1 to F6) follows the E cases, and its case F3 is built with the pump's wider range.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Relock started with only vctrl set, so the ring starts at its metastable point and the first ref-to-fdiv skew is anywhere in about ±62 ns. Settling then spans 1.5 to 3.9 us at the slow corner against the 4 us row.
     - Serious
     - Both filter nodes start at V_lock + 20 mV, the ring carries a running-pattern ``.ic``, the divider and PFD start in a set state, and the first ref edge is placed at the first fdiv edge of a short pre-run.
     - The ``relock`` bench prints the first PFD pulse width and fails above 2 ns. ``make relock-start`` at typical on the extracted VCO (working tree of commit 4f5ed22): a 2 ns shift either way moved settle_us by 0.002 us against the allowed 0.125 us, met; the 20 ns shifts moved it by +17.0% and -17.0%, recorded as information (record *Relock start sensitivity*). The first cut's 20 ns record moved it by +12.3% and -18.0%.
   * - R2
     - The PFD's hold delay of Tref/2 costs about 8 deg at the 354 kHz crossover, so the sampled margin is 45 deg at typical and 42 deg at the fast corner.
     - Serious
     - None within the specification, which fixes fn, damping and C2 = C1/10. The phase-margin row stays the continuous-time linearized loop, and the loop gain q is held between 0.85 and 1.5 of typical at every corner.
     - The ``model`` bench prints phase_margin_deg and sampled_margin_deg at every corner: 53.18, 52.60 and 54.77 deg continuous, 45.18, 46.21 and 43.54 deg sampled at typical, slow and fast (record *Loop model*). The relock runs on transistors and on the model from the same start show the real damping (record *Loop model*, relock plot in the datasheet).
   * - R3
     - A reference held high or low after lock leaves lock asserted, because a detector clocked by ref alone closes no more windows. A 6-bit count reads 96 edges (VCO stuck near 192 MHz) as 32.
     - Serious
     - An 8-bit Gray counter, and a watchdog in the fdiv domain that clears lock when ref stops.
     - The ``lock_detect`` bench's cases ref_held_high, ref_held_low, ref_absent, fdiv_three_times and fdiv_stopped, around the model at typical (record *Lock detector*). The planted fault ``lock_detect_narrow_counter`` narrows the counter to six bits and fails fdiv_three_times.
   * - R4
     - As stdcell transistors, the lock detector would add about 1,500 devices and turn the 10 minute lock run into about 2 hours a corner.
     - Serious
     - The lock bench runs the detector RTL through ngspice's d_cosim with Icarus, loaded with stdcell input capacitance.
     - The ``lock`` bench runs ``rtl/lock_detect.sv`` in Icarus through d_cosim, with the Liberty pin capacitance on ref, fdiv and en, and prints lock_assert_us beside lock_time_us at every corner. ``make lock-en-pulse`` clears and restores lock with a 1 us en-low pulse at 20 us (record *Lock detector on the transistor loop*).
   * - R5
     - A floor target of 27 to 48 MHz at every corner needed a typical floor of at least 38.6 and at most 34.3 MHz, which is empty.
     - Serious
     - The floor aims at 33 MHz typical, inside the 28.6 to 38.4 MHz window that the two VCO rows leave. The floor leg moves to a supply-independent reference if its spread exceeds 1.9x.
     - ``vco_tune`` at every corner, and at the crossings by ``make crossings``. The floor moved to a self-biased reference (note *VCO floor spread too wide with a gate-grounded floor leg*).
   * - R6
     - Lock time was budgeted from f(0) and left out the PFD's duty. Acquisition is slew-limited and set by the lock voltage.
     - Minor
     - Lock time is budgeted as V_lock (C1 + C2) / (d Icp), about 10 us at every corner.
     - ``lock`` prints vctrl_final_v beside lock_time_us at each corner, and the ``model`` bench prints lock_time_us beside vlock_v: 10.42, 9.30 and 7.80 us at 0.684, 0.355 and 0.918 V (record *Loop model*). The record *Error budget* splits lock time into start-up, slewing and linear settling.
   * - R7
     - A pump rule of "within 10% of 15 uA" contradicted a pump current that must rise 1.4x at the fast corner.
     - Minor
     - Each pump current stays within 10% of that corner's own current over vctrl from 0.25 V to VDD - 0.3 V.
     - ``make pump-sweep`` at each corner, recorded in *Pump sweep*.
   * - R8
     - The worst f(0), floor and damping fall between the three corners (ff 1.32 V -40 C, ss 1.08 V 105 C with bcs passives).
     - Minor
     - Short benches run once at the crossings that the specification's ranges allow.
     - ``make crossings``, recorded in *Crossings*. The ``model`` bench ran once at each of the four crossings (record *Loop model*): phase margin 46.41 to 53.68 deg, damping 0.547 to 0.728, lock 8.17 to 10.42 us.
   * - R9
     - About 90 to 125 CPU minutes of CI make 45 to 63 minutes on two cores.
     - Minor
     - V_lock is found from three VCO points in the relock and offset benches, and planted circuit faults aim at ``vco_tune``, never at the lock run.
     - The CI log's wall time.
   * - L1
     - In lock, ref and fdiv edges arrive within 1.5 ns of each other. A watchdog that samples a ref toggle flop with fdiv reads the same value at every sample when jitter alternates the edge order, so it clears lock while the loop is locked. Sampling ref directly is worse.
     - Serious
     - Divide ref by 8 in its own domain, synchronise that count into the fdiv domain, and clear lock after four fdiv edges with no change (case D5).
     - The ``lock_detect`` bench's case ref_alternating, whose ref edges alternate 1.5 ns early and late about the model's fdiv for five windows with lock held (record *Lock detector*).
   * - D1
     - Once every bench runs the extracted VCO, an unlabelled ring node takes the extractor's name. ngspice then ignores its ``.ic`` with a warning and exits 0, and the ring starts from its metastable point, which is case R1 again.
     - Serious
     - The layout script labels every ring node on metal with its schematic name, and the relock bench fails when ngspice reports an ``.ic`` on a node that does not exist.
     - ``layout/vco.py`` labels n1 to n5 on metal in the top cell, and ``angleclock.ngspice`` fails any run whose log reports an ``.ic`` on a node that does not exist (``tests/test_ngspice.py``). The ``relock`` bench runs on the extracted VCO at every corner.
   * - D2
     - settle_us is read on reference-period windows and moves in 125 ns steps. A 5% bound on a 2 ns shift of the first ref edge fails by chance in 20 to 30% of runs, and a 5% bound on a 20 ns shift cannot hold for any loop, because 20 ns is as large as the phase that the 20 mV start accumulates.
     - Serious
     - A 2 ns shift either way must move settle_us by less than the larger of 5% and one reference period. The 20 ns run is kept as information.
     - ``make relock-start`` at typical (record *Relock start sensitivity*): met, 0.002 us against 0.125 us, with the +2 ns run entering the 0.5% band at +0.48%, so its margin is one window.
   * - D3
     - The first cut's 80.7 MHz at 0.2 V at the slow corner becomes 60.5 to 72.6 MHz after a 10 to 25% extraction slowdown, under the 72 MHz row. A slower ring also moves the slow lock point towards the pump's 0.25 V compliance edge.
     - Serious
     - One drawn stage is extracted first and the schematic target is set from the slowdown that it shows. The slow lock point is checked against 0.25 V on the extracted VCO.
     - One drawn stage was extracted first. It ran 5.4% slower than the schematic with its wire estimates and 16% slower than the bare schematic, and the whole first-cut VCO ran 20% slower than the bare schematic at the slow corner. The control leg and floor were resized for the extracted netlist (note *Slow corner's loop gain below the phase-margin plan*). ``vco_tune`` on the extracted VCO at every corner, and the VCO's own configuration.
   * - D4
     - A pump reference that rises at the slow corner (an NMOS Vgs over rppd) gives 0.8 to 0.87 of the typical current at the fast corner, where q then falls to about 0.5 and the continuous margin to 43 deg.
     - Serious
     - The pump reference stays (VDD - Vsg)/R, which rises at the fast corner. The slow corner's extra loop gain comes from the VCO's gain at its lock point, and q is computed at each corner from the measured Kvco and pump current.
     - The pump reference stays (VDD - Vsg)/R. q and both margins at each corner are in the record *Loop gain at the corners*, from ``sizing/corners.py``, and the phase-margin row is now judged on the ``model`` bench at every corner, from its own block runs (record *Loop model*).
   * - D5
     - After ref stops, eight unchanged fdiv edges plus the synchroniser take 2.0 to 3.4 us to clear lock.
     - Minor
     - Clear after four unchanged fdiv edges, and hold lock falling to 3 us in the bench.
     - The ``lock_detect`` bench's cases ref_held_high and ref_held_low, which hold lock falling to 3 us after the last ref edge. The watchdog clears lock on the seventh fdiv edge after it, within 2.24 us at the floor (record *Lock detector*).
   * - D6
     - No five-transistor follower keeps a wide margin at both ends of the lock range. Outside its range the follower costs about 7.5 fC per switch edge.
     - Minor
     - The follower must work at each corner's own lock point, where its stability row is taken, and the relock bench prints the mean of \|dummy - out\| over its last microsecond.
     - The ``pump_follower_stability`` row at every corner, taken at the corner's own V_lock from the VCO points. The follower became a complementary pair. ``relock`` prints dummy_error_mv.
   * - D7
     - The lock-time budget used the old filter and two different slow lock points.
     - Minor
     - The budget is restated with the first cut's measured V_lock at each corner (*ANGLECLOCK architecture*, Budgets).
     - The lock rows on transistors at every corner, and the model's lock time at every corner (record *Loop model*).
   * - D8
     - Once the VCO is extracted, a slip planted in its schematic reaches only LVS, so the first cut's planted fault (floor resistor a decade short) stops failing vco_reach_low.
     - Minor
     - Planted circuit faults move to the pump, bias, filter or divider, and VCO slips go into the layout script.
     - The VCO slip moved into the layout script (``tests/faults/vco_layout_open_capacitor.patch``, caught by LVS in the VCO's configuration). The circuit fault is in the bias block: its reference PMOS with the gate on vss in place of enb (``tests/faults/bias_reference_always_on.patch``), which leaves the reference leg on at en low. By hand, ``signoff sim signoff/angleclock.toml powerdown --corner fast`` gave 7.16 uA with it against 0.384 uA without (limit 2 uA); signoff's faults check runs it in CI. The fault that moves a model figure is in the loop filter: its third R1 segment wired from the first segment's end (``tests/faults/loop_filter_r1_segment_skipped.patch``), which cuts R1 to two thirds and the model's phase margin to 41.92, 41.07 and 44.65 deg at typical, slow and fast in hand runs of the ``model`` bench (limit 45 deg).
   * - E1
     - The detector's self-checking bench passed detectors that lock after one good window, never drop lock on a bad window, or accept 26 to 38 edges a window, because the loop's own lock lands inside the accepted range.
     - Serious
     - Directed fdiv streams of 30, 31, 33 and 34 edges a window, one bad window after lock, lock still low at the end of the first good window, and a skew pattern whose period does not divide 32.
     - The ``lock_detect`` bench's directed cases. ``make lock-detect-mutants`` applies the three wrong rules as patches to copies of the tree, and each failed the bench (4, 1 and 3 failures, record *Lock detector*, section Wrong lock rules).
   * - E2
     - The model's lock time was one sample of a spread about 1 us wide, since the reference's start phase alone moved it from 9.43 to 10.47 us, and the model started the ring 2.5 ns after en.
     - Serious
     - The model takes the ring's measured start delay and the divider's start state, and the lock-time row is the worst of 16 reference phases over one period.
     - The ``model`` bench prints every phase and the worst as lock_time_us. In the clean-clone ``.ci/run`` of commit 3e38ee3 the transistor lock times of 11.04, 12.92 and 9.67 us lie at, 0.22 us above and 0.09 us under the model's worst phase at typical, slow and fast (*ANGLECLOCK datasheet*, section Loop model).
   * - E3
     - The detector bench read a committed parameter file, which goes stale when any block changes.
     - Serious
     - The bench makes its own block runs at typical in the same run, and no parameter file is committed.
     - The ``lock_detect`` bench's log shows its block runs. No ``*.params`` file is left in the tree.
   * - E4
     - ``linearize`` builds its time axis from the stop time and fills past an abort, so a run that stopped early passed the span check with a wrong figure.
     - Serious
     - Every transient deck writes its raw last time point before ``linearize``, and every post-script and command bench checks it before reading a figure.
     - ``angleclock.waveform.require_run_end`` and ``angleclock.ngspice.run``, with pytest cases shaped like linearize's output after an abort, which fail (note *A run cut short passed the span check*).
   * - E5
     - At ff, 1.08 V, 105 C, f(VDD - 0.25 V) is 51.74 MHz, and the mismatch spread puts about 1% of dice over the 56 MHz row.
     - Serious
     - Lengthen the floor resistor until the worst of 20 seeds at that crossing is at or below 53 MHz.
     - The floor resistor went from 126 um to 136 um and then to 139 um. At 136 um ``make vco-mismatch-crossing`` gave 51.66 MHz at the worst of 20 seeds at ff_hot_low with XMnm still beside the ring (commit 125b316), and 53.21 MHz on the final layout (commit aba901f), 0.21 MHz over the 53 MHz asked (the seeds fall on other devices once the extraction changes). At 139 um the worst of the 20 seeds on the drawn layout is 51.55 MHz (commit 065f61e, record *VCO mismatch spread*, section With the 139 um floor resistor). The slow floor is 24.03 MHz and the slow lock point 0.350 V, 100 mV above the pump's 0.25 V edge (note *VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C*).
   * - E6
     - The filter was sized on a chord of the VCO table (152.9 MHz/V) while the slope at lock is 166.7 MHz/V, so the loop runs at 262 kHz and damping 0.741.
     - Minor
     - Resize by the Holladay procedure on the slope at the typical lock point, and take that slope in the linearized loop.
     - The model's block runs fit the slope over 20 mV either side of each corner's lock point (169.14 MHz/V at typical), and the filter is resized on it (R1 7.00 kOhm, C1 128.5 pF, C2 12.85 pF). The model bench printed fn_khz = 250.84 and damping = 0.7094 at typical. After each lengthening of the floor resistor the filter was resized on the new slope, last at 187.60 MHz/V (R1 6.31 kOhm, C1 142.6 pF, C2 14.26 pF), where the bench prints fn_khz = 250.83 and damping = 0.7093 (record *Loop model*, note *Loop filter sized on a chord of the VCO table*).
   * - E7
     - The jitter estimate's spread between corners was taken to come from the slope method's lower limit, and the shared bias noise was added as if independent.
     - Minor
     - Cross-check with noise gathered over each stage's delay, add the shared bias noise coherently over the ten edges, and record the slope method at f/5 and f/20.
     - The ``jitter`` bench prints the stage-delay estimate as period_jitter_ps and the slope method at three lower limits. The corner spread stays in the stage-delay estimate, because the stage's noise current differs about 9 times between slow and fast. At fast the estimate is 1.5% under the stretch row, far inside the spread of its forms (record *Period jitter estimate*).
   * - E8
     - The relock ran from V_lock + 20 mV only, so the charge half of the pump was never first to act.
     - Minor
     - Record the relock from V_lock - 20 mV at every corner.
     - ``make relock-below`` (record *Relock from below the lock voltage*): settle_us 2.318, 3.069 and 1.817 us at typical, slow and fast, every relock row met; on the 139 um floor resistor and its filter (commit 387d560) 2.568, 3.319 and 1.942 us.
   * - E9
     - chgtol 1e-12 was the best candidate to cut the lock run's CPU, but it had never run whole, and a chgtol above a ring node's charge leaves only the maximum step to bound the error.
     - Minor
     - Find the node that stopped the run, give it its real load, then run candidates whole at the three corners.
     - No node without capacitance was found. The stops follow fast edges that such a chgtol no longer guards (note *Lock runs with a large chgtol stopped on fast edges*, record *Lock run tolerances*). The lock run keeps the configuration's tolerances, and ``ci_time`` stays in ``signoff/pending``.
   * - E10
     - The pump netlist's comments on the reference's current density, the follower device's size and the short PMOS length do not match the sizes.
     - Minor
     - Correct them.
     - Corrected: the PMOS unit's 1.25 uA/sq, the cascode bias diode narrower than a quarter unit, and the short switch L for a small gate charge and drop. A reading of the netlist, with no run.
   * - E11
     - The NMOS mirror that sets the PMOS starving current is drawn outside the matched mirror row, with its cut device in its source.
     - Minor
     - Move it into the row with its cut device in its drain.
     - XMnm is drawn in the NMOS mirror row with its cut switch in its drain. ``signoff run signoff/vco.toml`` (LVS, DRC and the row at every corner) and ``vco_tune`` at the three corners (note *PMOS starving mirror drawn outside the matched row*).
   * - E12
     - The detector's note said that a running reference never looks stopped, but with fdiv above four times ref at a cold fast start the watchdog fires with ref running.
     - Minor
     - Correct the note. The watchdog can only clear lock, so it cannot set a false one.
     - The note in ``rtl/lock_detect.sv`` and the ``lock_detect`` bench's case with fdiv at five times ref, in which the watchdog fired 236 times in 30 us and lock never asserted (record *Lock detector*).
   * - E13
     - The model cleared the filter at once at en low, while the circuit takes about 0.5 us, so a short en pulse restarts the two from different voltages.
     - Minor
     - The model discharges each filter node with its measured time constant.
     - ``make model-en-pulse`` runs the model with a 1 us and a 200 ns en-low pulse (record *Loop model*, section En-low pulse). The 1 us pulse relocks 9.27 us after en rose against 10.15 us on transistors. No transistor run with a 200 ns pulse was made.
   * - F3
     - The dummy follower followed to about 0.95 V at the fast corner, short of the N = 7 lock point there (about 0.98 V), and at ff, 1.08 V, 105 C the 56 MHz point lay outside the pump's window.
     - Serious
     - Both pump currents within 10% and the follower following from 0.25 V to VDD - 0.25 V at every corner and crossing, with its stability taken at both ends.
     - Follower tails of 10 uA with four times wider pairs and loads, and a PMOS cut in the NMOS input device's drain for power-down. The ``pump_follower`` bench prints the overshoot at 0.25 V, at the lock point and at VDD - 0.25 V, held by the rows ``pump_follower_low_end`` and ``pump_follower_high_end`` (at most 0.53% and 0.84% over the three corners and four crossings), and ``pump_sweep`` stays within 6.67% over the same range (record *Pump sweep*, note *Pump follower out of range at the top of the pump's range*). The N = 7 lock point itself comes with the divide ratios.
