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

First-cut sizes drawn and extracted, generators through a plain 1 kOhm resistor and 50 fF (``build/lead/scan`` decks on the working tree before the VCO was resized):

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
