Relock from below the lock voltage
==================================

The relock bench starts the whole loop with both filter nodes 20 mV above V_lock, so the VCO starts about 3.3 MHz slow and the PFD's up command, which drives the pump's discharge half, acts first. Started 20 mV below V_lock, the VCO starts fast and the charge half acts first. The two halves reach different ends of the follower's range, although the overshoot of either start exercises both. This record runs the relock from below at every corner beside the sign-off runs from above (*Design review*, part *Review of the built loop*, case E8).

The bench reads the step from the environment variable ``RELOCK_STEP_MV`` (20 when unset), which sign-off runs never set. Everything else is the sign-off bench: the lock-voltage search, the defined start with its pre-run, the 6 us run, and the loop model from the same start with its own block runs at the corner.

Runs
----

The relock from below is one run of the make target, from the project's root:

.. code-block:: sh

   make relock-below

It runs ``signoff sim records/angleclock.toml relock_below --corner CORNER -j 1 --out build/relock_below_CORNER`` for the three corners at once. The records configuration's ``relock_below`` bench is ``RELOCK_STEP_MV=-20 python3 bench/relock.py`` with a 60-minute limit. A first attempt through ``signoff sim signoff/angleclock.toml relock`` with the variable set ran out of the sign-off bench's 20 minutes at every corner, with the three corners and other work sharing the machine, so the record got its own bench. These runs were made on commit bcd52d7 of branch guard. The only uncommitted changes then were to the jitter estimate and its tests, which the relock bench does not use.

The figures from above come from ``make relock-below SIDE=above``, which runs the records configuration's ``relock_above`` bench (the sign-off bench with the same 60-minute limit) the same way, on commit 5ceb3a9 of the same branch with one README line uncommitted. Between the two commits only the jitter estimate, its record, the records configuration and the Makefile changed. The ``cells.spice`` that signoff wrote into the six run folders differs only in its first comment line, which names the bench, so both sides simulated the same circuit with the same bench. The runs from above reproduce the signed-off run R of the README (section Results) to its last digit: settle_us 2.325, 3.076 and 1.950, ripple_mv 0.199, 0.588 and 0.163, and model_error_pct 0.001, 0.002 and 6.41 at typical, slow and fast.

The VCO is the drawn one, extracted by signoff from ``build/gds/vco.gds``, and every other block is its schematic netlist. Each target took about 24 minutes of wall time, with 69.4 CPU minutes from below and 64.9 from above for the three corners (``/usr/bin/time`` on ``make``), about 22 CPU minutes a corner on a machine shared with other runs.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, below
     - typical, above
     - slow, below
     - slow, above
     - fast, below
     - fast, above
   * - V_lock, vlock_v (V)
     - 0.6799
     - 0.6799
     - 0.3544
     - 0.3544
     - 0.9114
     - 0.9114
   * - First PFD pulse, first_pulse_ns (ns)
     - 0.444 (UP)
     - 0.445 (UP)
     - 0.731 (UP)
     - 0.730 (UP)
     - 0.324 (UP)
     - 0.325 (UP)
   * - Settling, settle_us (us)
     - 2.318
     - 2.325
     - 3.069
     - 3.076
     - 1.817
     - 1.950
   * - Ripple, ripple_mv (mV)
     - 0.158
     - 0.199
     - 0.692
     - 0.588
     - 0.141
     - 0.163
   * - Model against transistors, model_error_pct (%)
     - 0.002
     - 0.001
     - 0.002
     - 0.002
     - 0.001
     - 6.41
   * - Follower error, dummy_error_mv (mV)
     - 0.281
     - 0.333
     - 7.153
     - 6.152
     - 3.663
     - 3.639

Every row of the specification that the relock bench holds is met from below at every corner: settling within 4 us, ripple under 8 mV peak-to-peak over the last microsecond, and the model's settling within 20% of the transistors'. The slow corner is again the slowest, at 3.069 us, 0.93 us inside the row. From below the loop settles in the same reference window as from above at typical and slow, since the 7 ns between the two runs' settling times is the difference of their first ref edges (67.9 against 75.4 ns at typical). At the fast corner it settles one window (0.125 us) earlier from below, and the model lands in the same window as the transistors, while from above the model settles one window early, which is the 6.41%.

Notes on the figures
--------------------

- The first PFD pulse is the leftover of the defined start, not of the step. It is an up pulse of about the same width from either side, well under the bench's 2 ns.
- vctrl swung beyond the search's three fine VCO points in every run, so the bench measured one more point 40 mV outside them for the model's table: below them at typical and fast from either side (0.6261 and 0.8689 V), and above them at slow from above (0.4135 V).
- The follower error is largest at the slow corner from either side, 7.15 mV from below against 6.15 mV from above.
- The ripple rises from above to below at the slow corner (0.588 to 0.692 mV) and falls at the other two. Both stay under a tenth of the 8 mV row.

On the 139 um floor resistor
----------------------------

``make relock-below`` ran again on commit 387d560, whose circuit is that of commit 065f61e: the 139 um floor resistor, the filter resized on 187.60 MHz/V, and the follower with 10 uA tails. The three corners ran at once, beside the last half hour of the clean-clone ``.ci/run`` of commit 3e38ee3 on the same machine; their CPU time was not measured. The figures from above are the sign-off relock runs of that ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, below
     - typical, above
     - slow, below
     - slow, above
     - fast, below
     - fast, above
   * - vlock_v (V)
     - 0.6587
     - 0.6587
     - 0.3498
     - 0.3498
     - 0.8828
     - 0.8828
   * - first_pulse_ns (ns)
     - 0.445
     -
     - 0.731
     -
     - 0.324
     -
   * - settle_us (us)
     - 2.568
     - 2.576
     - 3.319
     - 3.452
     - 1.942
     - 2.075
   * - ripple_mv (mV)
     - 0.211
     - 0.226
     - 0.978
     - 0.962
     - 0.119
     - 0.133
   * - model_error_pct (%)
     - 0.001
     - 0.001
     - 0.002
     - 0.002
     - 6.437
     - 0.001
   * - dummy_error_mv (mV)
     - 1.837
     -
     - 4.882
     -
     - 6.177
     -

From below, every relock row holds at every corner, with the slow corner again the slowest at 3.319 us, 0.68 us inside the 4 us row. The model settles one 0.125 us window late at the fast corner from below, which is the 6.437%; from above it now lands in the same window. The first pulse and follower error from above were not read out of the ``.ci/run`` folders for this table.
