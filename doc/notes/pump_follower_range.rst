Pump follower out of range at the top of the pump's range
=========================================================

The first pump held its dummy node at out with one five-transistor follower whose input pair was PMOS. Its input range ended at 0.80 V at typical, 0.50 V at slow and 0.95 V at fast, while the fast corner locked at 0.93 V. We then added a second five-transistor amplifier with an NMOS input pair and a PMOS mirror, which drives the same dummy node, with 2.5 uA in each tail. That follower held each corner's lock point, but at the fast corner it followed only 0.75 of a 20 mV step about VDD - 0.25 V (1.07 V). With the divide ratio of 7 the loop must lock anywhere up to VDD - 0.25 V (*Design review*, case F3), so the follower must follow from 0.25 V to VDD - 0.25 V at every corner and crossing.

Cause
-----

Near VDD - 0.25 V the idle source stack leaves saturation. At the fast corner with out at 1.07 V, the source cascode (xpsrcc) had 79 mV across it and the source unit 165 mV, so the source current into dummy fell with the dummy voltage. From the pump sweep its slope was 20 uS there at the fast corner and 11 uS at 0.83 V at ff_hot_low. The NMOS pair's gm at 1.25 uA a device is of the same size, so the follower's loop gain fell to 9.4 dB at 1.07 V at the fast corner. Doubling the NMOS tail alone, in the earlier work, did not help.

We found this in scratch runs of a copy of the pump with the follower's feedback brought out to a port, which gave the loop gain by an AC run at each level. These copies are not kept in the project. The same runs showed what did not help:

- L = 2 um in place of 1 um for both mirror loads, which gave the top end less headroom and no more gain;
- L = 2 um for the input pairs, with no change in gain;
- doubling the widths of both output switches and their copies, which gained about 1 dB at the top end.

Fix
---

Both tails now take 10 uA (two PMOS units from pgate, two NMOS units from nbias), and the input pairs and mirror loads are four times as wide, so every device keeps its current density (the inputs at 0.16 uA/sq, in weak inversion). In the scratch runs the loop gain at 0.25 V and at VDD - 0.25 V was then 18 dB or more at every corner and crossing, and the phase margin was 62 to 87 deg at every level from 0.2 V up. The pump's running current rose by 21.9 uA at typical (below), more than the 15 uA of the added tail units, probably because the NMOS tail has no cascode and runs at a high drain voltage. The lock bench, which gives the locked_supply row, was not run on this change. A PMOS device in the drain of one NMOS input device cuts its leak at en low (note *Follower input pair leaking in power-down*).

Results
-------

The figures below are from ``signoff sim signoff/angleclock.toml pump_follower --corner CORNER -j 1`` at typical, slow and fast, and from the same command on ``crossings/angleclock.toml`` at the four crossings, on commit 63295b0 (extracted VCO). The step is 20 mV about each level (10 mV below it to 10 mV above it), so the end levels step 10 mV past the range. Dummy followed at every level of the bench's sweep at every corner and crossing, and the overshoot stayed under 5% at every level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot at 0.25 V (%)
     - Step gain at 0.25 V
     - Overshoot at VDD - 0.25 V (%)
     - Step gain at VDD - 0.25 V
     - Lock point (V)
     - Overshoot at lock (%)
     - Dummy minus out at lock (mV)
   * - typical
     - 0.31
     - 0.961
     - 0.04
     - 0.917
     - 0.680
     - 1.57
     - -2.2
   * - slow
     - 0.00
     - 0.953
     - 0.44
     - 0.937
     - 0.354
     - 0.43
     - +4.7
   * - fast
     - 0.44
     - 0.949
     - 0.02
     - 0.878
     - 0.911
     - 0.36
     - -6.9
   * - ss_hot_bcs
     - 0.28
     - 0.944
     - 0.04
     - 0.827
     - 0.531
     - 1.33
     - +0.1
   * - ff_cold
     - 0.34
     - 0.968
     - 0.02
     - 0.940
     - 0.874
     - 2.30
     - -4.7
   * - ff_hot_low
     - 0.53
     - 0.945
     - 0.01
     - 0.886
     - 0.715
     - 0.00
     - -5.2
   * - ss_cold_bcs
     - 0.00
     - 0.952
     - 0.84
     - 0.927
     - 0.430
     - 2.63
     - +1.9

The lowest step gain is 0.827, at VDD - 0.25 V (0.83 V) at ss_hot_bcs, against the bench's 0.8 below which dummy is taken as not following. Dummy sits 8 to 21 mV above out at 0.25 V and 9 to 16 mV below it at VDD - 0.25 V, because the follower then carries the difference between the idle source and sink currents, which grows where one of them leaves saturation.

The two new rows, pump_follower_low_end and pump_follower_high_end, hold the overshoot at each end to at most 20% at every corner. A level where dummy does not follow prints no figure, so its row fails.

Effect on the loop
------------------

- Static phase offset: ``signoff sim signoff/angleclock.toml offset --corner typical --samples 3 -j 1`` gave -0.0148 to +0.0037 ns over three seeds on commit 63295b0, and ``--corner fast --samples 0`` gave -0.018 ns. Before the change they were -0.061 to +0.018 ns over 20 seeds and -0.026 ns (note *Pump charge injection at switch edges*). The 20-seed row was not run.
- Relock: ``signoff sim signoff/angleclock.toml relock --corner fast -j 1`` settled in 1.8247 us with 0.130 mV of ripple and the model within 0.001% on commit 63295b0. The mean of \|dummy - out\| over the last microsecond rose from 3.64 to 7.30 mV, because the follower's own offset at 0.91 V grew from about -3 to -7 mV. The relock was not run at typical or slow.
- Supply: the pump's running current in ``signoff sim signoff/angleclock.toml pfd_block --corner typical -j 1`` rose from 29.85 to 51.72 uA (commit 8b6dbcb against 63295b0), so the locked supply should rise from 92.93 to about 115 uA against the specification's 200 uA. The power-down current is in the note *Follower input pair leaking in power-down*.
