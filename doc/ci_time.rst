CI time
=======

CI must stay within 190 CPU minutes and 30 minutes of wall time on 8 cores, so that it also fits the 120-minute limit on 2 cores. It does not yet. The clean-clone ``.ci/run`` of commit 3e38ee3 on 8 cores, with an empty HOME, took 60.5 minutes of wall time and 338.5 CPU minutes (336.3 user and 2.1 system, from bash's ``times``). Both configurations gave SIGNOFF PASS, the models configuration with its rows in 3291 s and its faults in 326 s, and the VCO's beside it.

Each figure is a run's wall time from ``python3 records/run_times.py`` on that run's folders, which sum to 323.2 minutes for the models configuration and 23.4 for the VCO's vco_tune runs. Each run was one single-threaded process on a core of its own, so its wall time is about its CPU time. For the last half hour, while only the three lock runs were left, three relock runs of ``make relock-below`` ran beside them on free cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
     - Budget a run
   * - lock
     - 50.9
     - 49.0
     - 54.9
     - 15
   * - relock
     - 12.6
     - 12.1
     - 12.6
     - 4
   * - model
     - 3.3
     - 2.2
     - 4.1
     - 5
   * - vco_tune
     - 7.9
     - 5.6
     - 9.9
     -
   * - vco_start
     - 2.3
     - 1.5
     - 2.7
     -
   * - jitter
     - 3.3
     - 3.1
     - 3.6
     -
   * - pump_follower
     - 2.6
     - 2.1
     - 2.8
     -
   * - offset, per sample (20 samples, 51.3 in all)
     - 2.3 to 2.9
     -
     -
     - 0.75
   * - powerdown
     -
     -
     - 3.4
     - 2
   * - lock_detect, with its block runs
     - 2.7
     -
     -
     -
   * - lock_detect_flow (2 threads, wall)
     - 2.9
     -
     -
     -

The planted faults took 326 s of wall time after the rows: the bias fault's powerdown at fast 3.4 minutes, the filter fault's model runs 2.6, 2.1 and 3.3, and the detector fault's bench 2.5. The VCO's configuration ran vco_tune in 7.7, 5.9 and 9.7 minutes and DRC in 363 s. The circuit changes since the run of commit aba901f (a longer floor resistor, a resized filter) do not change any deck's steps or tolerances; the lock runs took 4 to 9 minutes less and the relock runs about 1.5 minutes more, and the machine's other load, which was not measured, moves such figures by as much. The lock runs still set the wall time, and on 2 cores the same work would take about 170 minutes.

Run of commit aba901f
---------------------

The clean-clone ``.ci/run`` of commit aba901f on 8 cores, with an empty HOME, took 69.8 minutes of wall time and 368.8 CPU minutes (366.4 user and 2.4 system, from bash's ``times``). Both configurations gave SIGNOFF PASS, the models configuration on 6 cores with its rows in 3808 s and its faults in 369 s, and the VCO's beside it on 2 cores.

Each figure is a run's wall time from ``python3 records/run_times.py`` on that run's folders. Each run was one single-threaded process on a core of its own, so its wall time is about its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
     - Budget a run
   * - lock
     - 57.9
     - 53.5
     - 63.5
     - 15
   * - relock
     - 10.7
     - 10.9
     - 11.3
     - 4
   * - model
     - 2.4
     - 1.9
     - 2.9
     - 5
   * - vco_tune
     - 8.4
     - 6.0
     - 10.7
     -
   * - vco_start
     - 2.5
     - 1.6
     - 3.1
     -
   * - jitter
     - 3.8
     - 4.0
     - 4.4
     -
   * - pump_follower
     - 3.2
     - 2.6
     - 3.6
     -
   * - offset, per sample (20 samples, 59.7 in all)
     - 2.6 to 3.5
     -
     -
     - 0.75
   * - powerdown
     -
     -
     - 3.7
     - 2
   * - lock_detect, with its block runs
     - 3.1
     -
     -
     -
   * - lock_detect_flow (2 threads, wall)
     - 3.4
     -
     -
     -

The planted faults took 369 s of wall time after the rows: the bias fault's powerdown at fast 4.4 minutes, the filter fault's model runs 3.2, 2.6 and 3.5, and the detector fault's bench 3.2. The VCO's configuration ran vco_tune in 6.7, 4.8 and 9.2 minutes and DRC in 289 s.

The same decks ran faster than in the run of commit 8bc6d1a below (lock at slow 53.5 against 77.2 minutes, relock about 11 against 21), with the same tolerances and maximum steps. The load of the machine's other work is the likely cause, and it was not measured. The one change to a deck's cost between the two runs is the power-down run's enabled part (section below), which took the powerdown from 16.7 to 3.7 minutes and the faults check from 899 to 369 s. The lock runs still set the wall time, and on 2 cores the same work would take about 185 minutes.

Run of commit 8bc6d1a
---------------------

CI must stay within 190 CPU minutes and 30 minutes of wall time on 8 cores, so that it also fits the 120-minute limit on 2 cores. The clean-clone ``.ci/run`` of commit 8bc6d1a on 8 cores, with an empty HOME, took 103.2 minutes of wall time and 567.0 CPU minutes (563.8 user and 3.2 system, from bash's ``times`` for every process that ``.ci/run`` waited for). Both configurations gave SIGNOFF PASS. The models configuration ran on 6 cores and the VCO's beside it on 2, so no run waited for a core it did not have.

Each figure below is a run's wall time, the span of its folder's files, printed by ``python3 records/run_times.py build/signoff/angleclock`` (and ``build/signoff/vco``) on that run. Each run was one single-threaded process on a core of its own, so its wall time is about its CPU time. The cores of that machine ran the same decks about 1.8 times slower than those of the clean-clone run of commit 4e15fd3 (lock at slow 77.2 minutes against 40.7, with the same figures), so the two runs' minutes cannot be compared line by line.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
     - Budget a run
   * - lock
     - 85.9
     - 77.2
     - 87.4
     - 15
   * - relock
     - 21.1
     - 21.4
     - 22.0
     - 4
   * - model
     - 3.8
     - 2.0
     - 4.0
     - 5
   * - vco_tune
     - 9.9
     - 6.7
     - 13.3
     -
   * - vco_start
     - 3.2
     - 2.2
     - 3.7
     -
   * - jitter
     - 5.2
     - 4.7
     - 4.9
     -
   * - pump_follower
     - 3.6
     - 3.3
     - 4.2
     -
   * - offset, per sample (20 samples, 89.7 in all)
     - 3.6 to 6.1
     -
     -
     - 0.75
   * - powerdown
     -
     -
     - 16.7
     - 2
   * - lock_detect, with its block runs
     - 4.6
     -
     -
     -
   * - lock_detect_flow (2 threads, wall)
     - 6.6
     -
     -
     -

The planted faults took 15.0 minutes of wall time after the rows (signoff's faults check, 899 s): the bias fault's powerdown at fast 13.5, the filter fault's model runs 4.0, 2.9 and 5.1, and the detector fault's bench 3.7. The VCO's configuration took 1309 s for its rows (vco_tune 13.4, 7.9 and 13.9) and 491 s for DRC, all beside the models configuration.

The lock runs set the wall time. They start first and end about 88 minutes in, and the faults check follows. On 2 cores the same work would take about 280 minutes, more than twice the limit. Three attempts to cut the lock run are recorded in *Lock run tolerances*, and the search for the stops with a large chgtol in the note *Lock runs with a large chgtol stopped on fast edges*. The 0.1 ns maximum step that the fast corner needs sets a floor of 301,000 time points a run, and at about four Newton iterations a point that floor alone is over the 15-minute budget. The powerdown deck now lifts its step limit 0.5 us after en falls, which cut its run by about 28% at the same figure (0.3840 to 0.3835 uA), but most of its time is the enabled first 2.6 us.

Shorter enabled part of the power-down run
------------------------------------------

Most of the power-down run was its enabled part, in which the ring runs at about 250 MHz from a discharged filter and forces steps of about 34 ps. A hand run of the fast-corner deck with ``rusage`` at its stop points (commit 8b6dbcb) spent 361 of its 373 CPU seconds in the 2 us before en fell. en is now high for 0.6 us, which is five times the ring's slowest start delay, and the current is read over the same 2 us window, 18 us after en falls. ``signoff sim signoff/angleclock.toml powerdown --corner fast`` took 7.1 minutes of wall time with the old deck (commit 8b6dbcb) and 3.1 minutes with the new one (commit b5d20f5), both beside three other single-threaded simulations on 8 cores, and gave 0.3835 and 0.3833 uA. The planted bias fault runs the same deck.
