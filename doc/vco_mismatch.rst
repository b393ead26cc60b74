VCO mismatch spread
===================

Matching matters in two places of the VCO. The floor current comes from a self-biased reference, an NMOS gate-source voltage across an rppd with a PMOS mirror closing the loop, and its mismatch moves the floor, which also sets the frequency with control 0.25 V below the supply. The NMOS mirrors carry the control and floor currents into each ring stage, so their mismatch moves the whole tuning curve. The specification's VCO range rows are judged at the three sign-off corners on the nominal devices. This record shows how far mismatch alone moves the same figures at typical.

Run
---

One run of the make target, from the project's root:

.. code-block:: sh

   make vco-mismatch JOBS=2

It runs ``signoff sim signoff/angleclock.toml vco_tune --corner typical --samples 20 -j 2 --out build/vco_mismatch``, that is the ``vco_tune`` bench once on the nominal devices and once for each of 20 fixed mismatch seeds (seeds 1 to 20, the kit's mismatch libraries for MOS, rppd and cap_cmim), all at typical (tt, 1.2 V, 27 C). It then writes ``build/vco_mismatch/spread.csv`` with ``python3 -m angleclock.spread build/vco_mismatch/spec/vco_tune f_min_mhz f_ctrl_low_mhz f_ctrl_high_mhz f_max_mhz``, which reads each seed's ``post.log``.

The run was made on a copy of the working tree of commit 4f5ed22, with no change, and with ``PYTHONPATH`` set to the root of that copy so that the post-scripts import that tree's package. The VCO in every run is the drawn one, extracted by signoff from ``build/gds/vco.gds`` (``cells.spice`` in each run folder opens with the extracted ``vco`` subcircuit). The target's ``layout`` step rewrote that GDS file, which differs from the one it replaced only in its date fields. Two ngspice processes ran at a time, each on one thread. The whole target took 64.9 minutes of wall time and 122 CPU minutes (the 21 simulations with their post-scripts, and the target's one-time package install and layout step), about 5.8 CPU minutes a simulation on a loaded machine, against about 3.5 in *Kit and tool notes*, section CI time, measured on the first cut. All 21 runs finished, and the target exited 0.

Results
-------

The nominal run gave f_min_mhz 42.365, f_ctrl_low_mhz 161.982, f_ctrl_high_mhz 42.499 and f_max_mhz 198.508.

The spread over the 20 seeds, from ``build/vco_mismatch/spread.csv``. The margin is that of the worst seed, as a fraction of the specification's limit:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and the specification's limit
     - Least (MHz)
     - Mean (MHz)
     - Greatest (MHz)
     - Sigma (MHz)
     - Sigma / mean
     - Worst seed and its margin
   * - f_min_mhz (floor, lowest f for control from 0 V to the supply)
     - vco_floor, at least 20 MHz
     - 38.753
     - 41.835
     - 43.973
     - 1.473
     - 3.52%
     - seed 9, 38.753 MHz, +93.8%
   * - f_ctrl_low_mhz (f with control at 0.2 V)
     - vco_reach_high, at least 72 MHz
     - 156.628
     - 160.756
     - 165.705
     - 2.626
     - 1.63%
     - seed 18, 156.628 MHz, +117.5%
   * - f_ctrl_high_mhz (f with control 0.25 V below the supply)
     - vco_reach_low, at most 56 MHz
     - 38.883
     - 41.969
     - 44.109
     - 1.475
     - 3.51%
     - seed 7, 44.109 MHz, +21.2%
   * - f_max_mhz (highest f for control from 0 V to the supply)
     - none: no row of the specification bounds it
     - 192.780
     - 197.073
     - 203.045
     - 2.739
     - 1.39%
     - seed 15, 203.045 MHz, no limit

Every seed meets the three rows at typical. The per-seed figures:

.. list-table::
   :header-rows: 1

   * - Seed
     - f_min_mhz
     - f_ctrl_low_mhz
     - f_ctrl_high_mhz
     - f_max_mhz
   * - 1
     - 42.240
     - 159.825
     - 42.373
     - 195.645
   * - 2
     - 41.254
     - 160.860
     - 41.391
     - 197.200
   * - 3
     - 41.977
     - 160.097
     - 42.111
     - 196.028
   * - 4
     - 42.640
     - 161.564
     - 42.772
     - 197.886
   * - 5
     - 40.294
     - 159.856
     - 40.428
     - 196.596
   * - 6
     - 42.061
     - 160.033
     - 42.195
     - 196.186
   * - 7
     - 43.973
     - 164.366
     - 44.109
     - 200.800
   * - 8
     - 42.268
     - 163.270
     - 42.402
     - 199.894
   * - 9
     - 38.753
     - 156.906
     - 38.883
     - 194.012
   * - 10
     - 40.216
     - 157.295
     - 40.350
     - 193.364
   * - 11
     - 41.939
     - 160.397
     - 42.073
     - 196.378
   * - 12
     - 40.203
     - 157.817
     - 40.331
     - 194.159
   * - 13
     - 42.498
     - 161.233
     - 42.633
     - 197.375
   * - 14
     - 40.519
     - 157.475
     - 40.648
     - 193.775
   * - 15
     - 43.203
     - 165.705
     - 43.341
     - 203.045
   * - 16
     - 43.709
     - 163.031
     - 43.843
     - 199.046
   * - 17
     - 42.957
     - 162.089
     - 43.094
     - 197.934
   * - 18
     - 39.551
     - 156.628
     - 39.680
     - 192.780
   * - 19
     - 43.508
     - 163.123
     - 43.644
     - 199.178
   * - 20
     - 42.945
     - 163.543
     - 43.083
     - 200.175

Reading
-------

- f_ctrl_high_mhz stays 0.128 to 0.138 MHz above f_min_mhz in every seed. With control 0.25 V below the supply the control leg carries almost no current and the floor leg runs the ring, so the floor row and the reach_low row move together under mismatch. Their sigma (3.5% of the mean) is about twice that of f at 0.2 V (1.6%), where the control leg carries the current.
- The tightest of the three rows at typical is vco_reach_low: 44.109 MHz at the worst seed against at most 56 MHz. The mean plus three sigma, 46.39 MHz, is arithmetic on the table above and not a run.
- The floor's mean minus three sigma is 37.42 MHz, also arithmetic, against at least 20 MHz.
- The mean of the seeds sits 0.53 MHz below the nominal run's floor (41.835 against 42.365 MHz).

Crossing ff_hot_low
-------------------

The figure nearest its limit over the corners and crossings is f with control 0.25 V below the supply at ff, 1.08 V, 105 C (crossing ff_hot_low, bcs passives), where the floor reference and the still conducting control PMOS add up (note *VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C*). The full ``vco_tune`` bench costs about 10 CPU minutes a seed there, so a short bench, ``vco_ends`` in ``crossings/angleclock.toml``, measures only the two figures that this needs. It has the loads of ``vco_tune`` (kit buffers on en and clk, the divider on clk) and holds control at 0 V for 0.5 us, then at VDD - 0.25 V for 0.7 us, reading f over the last 0.35 us and 0.5 us of each step. It prints f_ctrl_zero_mhz, which the divider's speed margin needs, and f_ctrl_high_mhz, the figure of the row vco_reach_low.

.. code-block:: sh

   make vco-mismatch-crossing JOBS=1

It runs ``signoff sim crossings/angleclock.toml vco_ends --corner ff_hot_low --samples 20 -j 1 --out build/vco_mismatch_crossing`` (seeds 1 to 20) and writes ``build/vco_mismatch_crossing/spread.csv`` with ``python3 -m angleclock.spread``. The run below gave the same commands by hand on the tree of commit 125b316, with the floor resistor at 136 um (71 kOhm) and the extracted layout of that tree, in which XMnm was still drawn beside the ring. The 20 runs took about 23 minutes on one core, about 1.1 CPU minutes a seed. A nominal run of the same bench (``signoff sim crossings/angleclock.toml vco_ends --corner ff_hot_low``) gave f_ctrl_zero_mhz 223.57 and f_ctrl_high_mhz 47.062.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least (MHz)
     - Mean (MHz)
     - Greatest (MHz)
     - Sigma (MHz)
     - Sigma / mean
   * - f_ctrl_zero_mhz (f with control at 0 V)
     - 218.344
     - 224.742
     - 229.687
     - 3.216
     - 1.43%
   * - f_ctrl_high_mhz (f with control 0.25 V below the supply, at most 56 MHz)
     - 43.376
     - 47.243
     - 51.659
     - 2.263
     - 4.79%

The worst seed is seed 4, 51.659 MHz, 4.34 MHz (7.8%) inside the specification's 56 MHz and inside the 53 MHz that *Design review*, case E5, asks of the worst of 20 seeds. The mean plus three sigma is 54.03 MHz, which is arithmetic and not a run. The relative spread here (4.8%) is wider than at typical (3.5%), because the control leg's subthreshold current, which mismatch moves most, makes up a larger share of the current at this crossing.

.. list-table::
   :header-rows: 1

   * - Seed
     - f_ctrl_zero_mhz
     - f_ctrl_high_mhz
   * - 1
     - 221.071
     - 43.376
   * - 2
     - 226.099
     - 48.044
   * - 3
     - 218.344
     - 44.926
   * - 4
     - 229.687
     - 51.659
   * - 5
     - 220.919
     - 43.722
   * - 6
     - 222.788
     - 47.631
   * - 7
     - 227.060
     - 48.698
   * - 8
     - 227.141
     - 47.315
   * - 9
     - 226.340
     - 49.164
   * - 10
     - 224.930
     - 48.447
   * - 11
     - 226.183
     - 46.993
   * - 12
     - 225.845
     - 47.930
   * - 13
     - 226.323
     - 48.490
   * - 14
     - 222.526
     - 45.168
   * - 15
     - 226.627
     - 49.104
   * - 16
     - 225.468
     - 46.797
   * - 17
     - 222.019
     - 45.513
   * - 18
     - 228.000
     - 47.678
   * - 19
     - 228.673
     - 50.553
   * - 20
     - 218.798
     - 43.657

Not run
-------

- The typical run above was made with the floor resistor at 126 um (66 kOhm). It was not repeated with the 136 um (71 kOhm) resistor.
- The slow corner, where the nominal floor is lowest and so nearest the floor row, and the fast corner were not run with mismatch.
- Of the crossings, only ff_hot_low was run with mismatch, and only with the short ``vco_ends`` bench.
- The crossing run was not repeated after XMnm moved into the NMOS mirror row. It was repeated on the final layout and on the 139 um floor resistor below.

On the final layout
~~~~~~~~~~~~~~~~~~~

The run was repeated with ``make vco-mismatch-crossing JOBS=1`` on commit aba901f, where XMnm is drawn in the matched mirror row with its cut switch in its drain (*Design review*, case E11). The floor resistor is the same 136 um. The 20 runs took about 38 minutes on one core beside a CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least (MHz)
     - Mean (MHz)
     - Greatest (MHz)
     - Sigma (MHz)
     - Sigma / mean
   * - f_ctrl_zero_mhz
     - 217.048
     - 223.678
     - 232.734
     - 3.266
     - 1.46%
   * - f_ctrl_high_mhz
     - 42.306
     - 47.196
     - 53.208
     - 2.333
     - 4.94%

The mean and sigma are those of the earlier run, but the seeds fall on other devices once the netlist's device order has changed, and the worst seed is now seed 8 at 53.208 MHz. That is 2.79 MHz inside the specification's 56 MHz but 0.21 MHz over the 53 MHz that case E5 asks of the worst of 20 seeds, so the repair was not yet shown there and ``vco_floor_crossing`` went back into ``signoff/pending`` until the run below. From the two runs, 10 um of floor resistor lowers the nominal f_ctrl_high_mhz by about 4.7 MHz, so a few more micrometres would cover it, at the cost of a resized filter and a new layout run.

With the 139 um floor resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The floor resistor was lengthened from 136 to 139 um (71 kOhm at 27 C by the kit's equations in ``sizing/kit.py``), which widens the drawn VCO from 117.95 to 123.55 um. The run below is ``signoff sim crossings/angleclock.toml vco_ends --corner ff_hot_low --samples 20 -j 2`` (seeds 1 to 20) on a scratch copy whose netlists, layout script and drawn layout are those of commit 065f61e, with ``python3 -m angleclock.spread`` on its folder. The loop filter's comments were the only lines that differed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least (MHz)
     - Mean (MHz)
     - Greatest (MHz)
     - Sigma (MHz)
     - Sigma / mean
   * - f_ctrl_zero_mhz
     - 217.789
     - 223.779
     - 229.776
     - 3.304
     - 1.48%
   * - f_ctrl_high_mhz
     - 41.742
     - 46.389
     - 51.552
     - 2.385
     - 5.14%

The worst seed is seed 20 at 51.552 MHz, 1.448 MHz under the 53 MHz that case E5 asks of the worst of 20 seeds and 4.448 MHz under the specification's 56 MHz. Seed 8, the worst at 136 um, gives 48.610 MHz. The wider layout's extraction orders its devices differently, so the seeds fall on other devices again; the sigma (2.385 MHz) is that of the earlier runs within 3%.

A 142 um resistor was run the same way on the same layout width: worst seed 50.437 MHz (seed 20), mean 45.326, sigma 2.353. It was not taken, because the filter resized on its 189.72 MHz/V slope (C1 144.2 pF) gave a model lock time of 12.30 us at typical, over the 12 us stretch row, while 139 um with its own filter gives 11.04 us (note *VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C*).
