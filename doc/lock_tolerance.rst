Lock run tolerances
===================

The 30 us lock run from enable is the longest run in CI. At the configuration's ``method=gear reltol=1e-4`` it took 28.7, 27.2 and 27.8 CPU minutes at typical, slow and fast on the first-cut schematic netlists, where the aim is 15. Those runs locked in 11.92, 13.30 and 8.80 us (``signoff sim signoff/angleclock.toml lock --corner X`` on a copy of commit e93f865).

A deck may set its own tolerances only where a run at reltol 1e-4 shows the same lock time within 2% and the same final frequency. We first looked for candidate settings on the first 4 us of the typical run, which hold the fast acquisition and cost the most per microsecond.

First-cut schematic VCO, generators through an rppd cable (copies of the lock deck on the tree of commit e93f865):

.. list-table::
   :header-rows: 1

   * - Deck option line
     - Result
     - CPU (s)
   * - none (reltol 1e-4)
     - ran 4 us
     - 375
   * - ``trtol=20``
     - ran 4 us
     - 296
   * - ``reltol=5e-4``
     - ran 4 us
     - 242
   * - ``reltol=1e-3``, alone or with ``itl4=100``, ``rshunt``, ``cshunt`` or KLU
     - stopped on 'timestep too small' at 0.1 to 1.7 us
     -
   * - ``reltol=1e-3 vntol=1e-5 abstol=1e-10``
     - stopped at 1.84 us
     -
   * - ``reltol=5e-4 trtol=20``
     - stopped at 0.51 us
     -

First-cut sizes drawn and extracted, generators through a plain 1 kOhm resistor and 50 fF (decks run by hand on the working tree before the VCO was resized):

.. list-table::
   :header-rows: 1

   * - Deck option line
     - Result
     - CPU (s)
   * - none (reltol 1e-4)
     - ran 4 us
     - 413
   * - ``reltol=1e-3``
     - ran 4 us
     - 201
   * - ``reltol=1e-3``, no maximum step
     - ran 4 us
     - 306
   * - ``reltol=1e-3``, maximum step 1 ns
     - stopped on 'timestep too small'
     -
   * - ``reltol=1e-3 vntol=1e-5 abstol=1e-10``
     - stopped at 3.29 us
     -
   * - ``reltol=5e-4 trtol=20``
     - stopped at 2.43 us
     -
   * - ``reltol=5e-4``, rppd cable
     - stopped at 1.73 us
     -

Every stop was reported at a node of the kit buffers that drive ref and en. ``reltol=1e-3`` with plain generator resistors is the one candidate that halves the time, but it has not been compared with reltol 1e-4 over the whole 30 us at the three corners, so the lock deck keeps the configuration's tolerances and the CI time stays an open item (``ci_time`` in ``signoff/pending``). The fast-corner failures that ``rshunt=1e12`` later cured (note *Fast-corner runs stopped on 'timestep too small'*) were met after these runs, and the candidates have not been tried again with it.

Second search, on the extracted and resized VCO with the 0.1 ns step
--------------------------------------------------------------------

With the drawn VCO extracted (its fingers and dummies make 90 transistors where the schematic has 49), ``rshunt=1e12`` in the configuration's options and the 0.1 ns maximum step that the fast corner needs, the candidates were tried again. Each run below is the fast-corner deck that ``signoff sim signoff/angleclock.toml lock --corner fast`` wrote on the working tree of commit 4f5ed22, run by hand with ngspice and ``rusage``, cut to its first 1.5 us (or 3 us where marked), where the ring starts at its fastest and each microsecond costs most. The option line was added after signoff's header. Newton iterations are given because CPU seconds depended on the load of the machine; at ngspice's load time of about 1 ms an iteration for this netlist (246 transistors), 100 000 iterations are about 100 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Added option line, maximum step
     - Result over 1.5 us
     - Newton iterations
     - Accepted / rejected points
   * - none (reltol 1e-4), 0.1 ns
     - ran
     - 230 517
     - 43 576 / 18 573
   * - ``reltol=1e-3``, 0.1 ns
     - ran
     - 116 685
     - 21 775 / 4 954
   * - ``reltol=5e-4``, 0.1 ns
     - ran
     - 136 274
     - 26 177 / 6 976
   * - ``trtol=20``, 0.1 ns
     - ran
     - 166 875
     - 31 174 / 10 380
   * - ``chgtol=1e-13``, 0.1 ns
     - ran
     - 132 740
     - 24 825 / 6 237
   * - ``reltol=1e-3``, no maximum step
     - ran
     - 135 688
     - 34 455 / 3 736
   * - ``reltol=2e-3``, 0.1 ns
     - ran
     - 92 274
     - 17 680 / 3 030
   * - ``reltol=1e-3 method=trap``, 0.1 ns
     - ran
     - 83 651
     - 16 822 / 1 867
   * - ``reltol=1e-3 abstol=1e-9`` or ``vntol=1e-4``, 0.1 ns
     - ran
     - 116 628 and 111 681
     - 21 779 / 4 976 and 21 750 / 4 960
   * - ``reltol=1e-3 chgtol=1e-13``, 0.1 ns
     - ran
     - 79 657
     - 15 649 / 1 011
   * - ``reltol=1e-3 trtol=20``, 0.1 ns
     - ran
     - 83 727
     - 16 277 / 1 567
   * - ``reltol=1e-3 chgtol=1e-12``, 0.1 ns
     - ran
     - 74 405
     - 15 164 / 1
   * - ``chgtol=1e-12`` (reltol 1e-4), 0.1 ns, 3 us
     - ran
     - 159 868 over 3 us
     - 31 201 / 1 847

With ``chgtol=1e-12`` or ``trtol=20`` on top of ``reltol=1e-3`` almost no point is rejected and every step is the 0.1 ns maximum, so that step sets the cost: 300 000 points for 30 us at about five iterations each, some 25 CPU minutes. Only a longer maximum step could bring a run to 15 CPU minutes, and every longer step stopped on 'timestep too small' within the first 0.6 us (3 us runs, all with the trouble reported at ref_source, ref or the ref buffer's inner node):

.. list-table::
   :header-rows: 1

   * - Added option line, maximum step, other change
     - Stopped at
   * - ``reltol=1e-3``, 0.25 ns
     - 0.51 us
   * - ``reltol=1e-3 chgtol=1e-12``, 0.25 ns
     - 0.375 us
   * - ``chgtol=1e-12``, 0.25 ns
     - 0.149 us
   * - ``reltol=1e-3 chgtol=1e-12``, 0.2 ns
     - 0.142 us
   * - ``reltol=1e-3 trtol=20``, 0.25 ns
     - 0.117 us
   * - ``reltol=1e-3``, 0.25 ns, plain 1 kOhm generator resistors
     - 0.246 us
   * - ``reltol=1e-3 chgtol=1e-12``, 0.25 ns, plain 1 kOhm resistors
     - 0.114 us
   * - the same, 0.5 ns
     - 0.153 us
   * - the same, 0.25 ns, ref driven without its kit buffer
     - 0.160 us
   * - the same, 0.25 ns, 20 fF of wire on ref and en
     - 0.553 us
   * - the same, 0.25 ns, 300 ps generator edges
     - 0.359 us
   * - the same, 0.25 ns, ``maxord=1``
     - 0.250 us
   * - the same, 0.25 ns, ``method=trap``
     - 0.533 us
   * - the same, 0.25 ns, ``gmin=1e-10``
     - 0.367 us

The one candidate that might have halved the run was then run whole: the lock deck with ``.option reltol=1e-3 chgtol=1e-12`` and the 0.1 ns step, beside the unchanged deck at reltol 1e-4, at the three corners. At typical it stopped on 'timestep too small' at 9.73 us (ref_source), after 7.2 CPU minutes, so it fails the first condition, a run that finishes, and its slow and fast runs were stopped unfinished. The lock deck therefore keeps the configuration's tolerances, and no candidate met the condition for a deck's own tolerances.

The unchanged deck (configuration's tolerances, 0.1 ns step) ran whole at the three corners in the same hand runs, on a machine loaded with about ten ngspice processes on eight cores:

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_time_us
     - frequency_final_mhz
     - CPU minutes
     - Wall minutes
   * - typical
     - 10.1699
     - 64.0002
     - 39.7
     - 42.9
   * - slow
     - 10.4198
     - 64.0001
     - 36.9
     - 39.8
   * - fast
     - 8.7949
     - 64.0001
     - 41.6
     - 44.6

The figures were printed by ``bench/lock.py`` on each run's folder. Typical and slow equal those of the clean-clone run of commit ab6f593 with the 0.25 ns step (10.17 and 10.42 us), so the smaller step moved neither. The fast corner, which stopped there, now locks in 8.79 us. A lock run takes about 40 CPU minutes a corner, so the bench's time-out in ``signoff/angleclock.toml``, 45 minutes, left no room on a loaded machine. In the clean-clone ``.ci/run`` of commit 3bb3efd on 8 cores the three lock runs took 49.2, 45.8 and 51.8 minutes of wall time at typical, slow and fast, with the same lock times. That run had a 60-minute time-out; it is now 90, since 52 of 60 leaves little on a slower core.

Three attempts are recorded here: the first search on 4 us runs (first part), the search on the extracted netlist above, and the whole 30 us candidate run. The target of 15 CPU minutes a lock run stays unmet, and ``ci_time`` stays in ``signoff/pending`` with these figures.

Third search, on the stops with a large chgtol
----------------------------------------------

The review's best candidate, ``chgtol=1e-12`` at reltol 1e-4 with the 0.1 ns step, had stopped on 'timestep too small' at every corner (typical 2.20787 us, slow 23.58 us, fast 13.0041 us). We looked for a node with almost no capacitance at the typical stops and found none (note *Lock runs with a large chgtol stopped on fast edges*). The stops follow fast edges, which this chgtol no longer guards.

Cut-deck runs with ``chgtol=1e-12`` (hand runs of decks that ``signoff sim`` wrote, typical from commit c4a0e07 and fast from commit 20743b7, with the option line added after the header):

.. list-table::
   :header-rows: 1

   * - Corner, deck, maximum step
     - Result
     - Accepted / rejected points
     - CPU (s)
   * - typical, as signed off, 0.1 ns
     - stopped at 2.20787 us
     - 22 577 / 609
     - 261
   * - typical, no lock detector, 0.1 ns
     - stopped at 3.33287 us (ref_source)
     -
     -
   * - typical, 0.5 fF on 6 PFD stack nodes, 0.1 ns
     - stopped at 0.211 us
     -
     -
   * - typical, 0.5 fF on 18 PFD nodes, 0.1 ns
     - ran 4 us
     - 40 841 / 944
     - 477
   * - typical, plain 1 kOhm cables, 0.1 ns
     - ran 4 us
     - 40 877 / 978
     - 502
   * - fast, plain cables, 0.25 ns
     - stopped at 0.5255 us
     -
     -
   * - fast, plain cables, 0.25 ns, ``reltol=1e-3 chgtol=1e-13``
     - stopped at 0.5338 us
     -
     -

The configuration's tolerances on the typical deck took 736 CPU s for the first 2.4 us (53 844 accepted and 20 428 rejected points), so ``chgtol=1e-12`` ran the start about 2.6 times faster per microsecond.

Whole 30 us runs with the plain cables (commit 20743b7). The configuration's runs are ``signoff sim signoff/angleclock.toml lock --corner X``; the others are that deck run by hand with ngspice and ``bench/lock.py``. They ran beside about ten other ngspice processes on eight cores, and the slow run at the configuration's tolerances took 85 CPU minutes here against 41 in the clean-clone CI, so every CPU figure below reads about twice what CI would give.

.. list-table::
   :header-rows: 1

   * - Corner, option line
     - Result
     - lock_time_us
     - frequency_final_mhz
     - CPU minutes
   * - slow, none (configuration)
     - ran; lock_assert_us 16.5451, supply_ua 80.682
     - 10.4198
     - 63.9994
     - 85.3
   * - typical, none (configuration)
     - stopped by the bench's 90-minute time-out
     -
     -
     - 85.7
   * - fast, none (configuration)
     - stopped by the bench's 90-minute time-out
     -
     -
     - 85.8
   * - typical, ``reltol=1e-3 chgtol=1e-13``
     - stopped by hand, unfinished
     -
     -
     - 36.3
   * - typical, ``chgtol=1e-12``
     - stopped on 'timestep too small' at 19.207 us, on a rising clk edge (195 225 accepted, 2 566 rejected points)
     -
     -
     - 32.2

The slow run gives the signed-off lock time to four digits with the plain cables. No candidate finished, so no clock periods were compared. The lock deck went back to its rppd cables and keeps the configuration's tolerances and the 0.1 ns step.

The 0.1 ns step alone sets a floor of 301 000 accepted points a run. The ``chgtol=1e-12`` run, in which nearly every step was that maximum, needed about four Newton iterations a point, and at the 1.3 ms an iteration measured at CI load that floor is about 26 CPU minutes. A lock run of 15 CPU minutes therefore needs a longer step through most of the run, and at the fast corner every step above 0.1 ns has stopped so far. The target stays unmet, and ``ci_time`` stays in ``signoff/pending``.
