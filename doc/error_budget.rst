Error budget
============

We split the two figures that depend on every block, the lock time from enable and the static phase offset, into the shares that each block sets. Every share below comes from a named run. Where a share is the rest of a measured whole, it says so.

Lock time from enable
---------------------

A discharged filter starts the VCO at its fastest, so lock from enable has three parts:

- start-up, from en to a full-swing clock, which ``vco_start`` measures;
- slewing, in which fdiv runs fast, the PFD's down output wins most of each reference period, and the pump's charge side drives vctrl up to the lock voltage at a mean duty d, so it takes about V_lock (C1 + C2) / (d Icp);
- linear settling, from the first reference window within 0.5% of 64 MHz to the last time the frequency leaves that band.

The split below is read from the frequency table that each lock run writes (``frequency.csv``, clk averaged over each reference period): slewing ends at the start of the first window within 0.5% of 64 MHz, and the lock time is the start of the window from which every window stays within it. Start-up is included in the slewing share, and is shown beside it from ``vco_start``. The transistor runs are run L of the datasheet (``signoff sim signoff/angleclock.toml lock --corner CORNER -j 1`` on the working tree of commit f758906 with the lock detector added), and the model runs are run M (``signoff sim signoff/angleclock.toml model --corner CORNER -j 1``). Times are from en. The estimate takes d = 0.65 and the model bench's C1 + C2 and source current at V_lock.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - Start-up, vco_start (ns)
     - Slewing estimate (us)
     - Slewing, transistors / model (us)
     - Linear settling, transistors / model (us)
     - Lock time, transistors / model (us)
   * - typical
     - 0.680
     - 65.6
     - 8.83
     - 9.05 / 9.17
     - 1.13 / 1.25
     - 10.17 / 10.42
   * - slow
     - 0.354
     - 100.1
     - 7.40
     - 8.92 / 6.55
     - 1.50 / 2.75
     - 10.42 / 9.30
   * - fast
     - 0.911
     - 59.2
     - 7.78
     - 7.80 / 7.80
     - 1.00 / 0.00
     - 8.80 / 7.80

Slewing takes 80 to 90% of the lock time on transistors at every corner, and the filter's capacitance over the pump's charge current sets it, so the lock time follows V_lock. Start-up is under 1%. Only a pre-charge of the filter would shorten lock much further (a later mode). The slow corner's low lock voltage is offset by its low pump current, so it slews as long as typical.

The model slews 2.4 us faster than the transistors at the slow corner and then settles 1.25 us longer, and at the fast corner it slews in the same time but stays inside the band from its first window, where the transistors leave it once more. We have not found the cause of either. At the slow corner vctrl spends most of its slew under 0.25 V, below the range in which the dummy follower holds the pump's idle node at the output (note *Pump charge injection at switch edges*), so charge sharing at each switch edge, which the model does not have, may slow the transistors' slew. No row compares the two lock times, and the model's relock, which starts at the lock point, agrees with the transistors within 6.4% at every corner (record *Loop model*).

Static phase offset
-------------------

In lock the PFD's inputs settle at the skew at which the pump's net charge per reference period is zero. The offset bench finds that skew with the filter held at the lock voltage. Three things put charge on vctrl at zero skew:

- leakage into or out of vctrl from the pump's off switches and the filter's discharge switch, ``I_leak Tref / Icp``;
- the reset overlap, in which both switches conduct for a few hundred picoseconds, times the difference of source and sink current, ``(I_source t_dn - I_sink t_up) / Icp``;
- the charge that each switch edge injects and the skew between the up and down paths, which is the rest.

The ``offset_budget`` bench (records configuration, ``make offset-budget``) finds the lock voltage from the VCO as the offset bench does, and holds an idle pump with the filter at that voltage, so that the holding current is the leakage. The source and sink currents at the lock voltage and the reset overlap come from the loop model's block runs (``angleclock.blocks``): the pump's DC sweep, and the PFD with both inputs from one source for four reference periods, whose up and dn widths over the last three are the overlap. Its shares are in nanoseconds of ref lead, with the sign of the offset bench (negative: ref lags). The offset itself is the offset bench without mismatch (``--samples 0``), run with ``signoff sim signoff/angleclock.toml offset --corner CORNER --samples 0 -j 1`` on the working tree of commit f758906 with the extracted VCO. The shares were run with ``signoff sim records/angleclock.toml offset_budget --corner CORNER -j 1`` on the working tree of commit f230841 with this form of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - Leakage (nA)
     - Source / sink (uA)
     - Overlap up / dn (ns)
     - Leakage share (ns)
     - Mismatch share (ns)
     - Offset, no mismatch (ns)
     - Rest: injection and skew (ns)
   * - typical
     - 0.680
     - -0.043
     - 15.24 / 14.96
     - 0.430 / 0.397
     - -0.0004
     - -0.0251
     - -0.0132
     - +0.0123
   * - slow
     - 0.354
     - -0.015
     - 10.38 / 10.22
     - 0.666 / 0.609
     - -0.0002
     - -0.0468
     - -0.0496
     - -0.0026
   * - fast
     - 0.911
     - -2.754
     - 20.91 / 20.55
     - 0.325 / 0.304
     - -0.0166
     - -0.0149
     - -0.0141
     - +0.0174

The specification holds the offset at typical over mismatch; the slow and fast rows are information. The offset is small at every corner because the steered pump keeps both sources running, so a switch edge moves little charge, and the leakage of the short-channel switches is a few nanoamperes even at the fast corner. The largest share is the pump's mismatch over the reset overlap. Over 20 mismatch seeds at typical the offset bench's worst figure was -0.0549 ns (README, section Results), against the specification's ±1.5 ns, so random mismatch of the mirrors adds about 0.04 ns to the nominal -0.013 ns and the row keeps more than 96% of its margin.
