Error budget
============

We split the two figures that depend on every block, the lock time from enable and the static phase offset, into the shares that each block sets. Every share below comes from a named run. Where a share is the rest of a measured whole, it says so.

Lock time from enable
---------------------

A discharged filter starts the VCO at its fastest, so lock from enable has three parts:

- start-up, from en to the ring's first clk edge and the divider's first clocked fdiv edge, which the model's block runs measure;
- slewing, in which fdiv runs fast, the PFD's down output wins most of each reference period, and the pump's charge side drives vctrl up to the lock voltage at a mean duty d, so it takes about V_lock (C1 + C2) / (d Icp);
- settling, in which the loop rings about 64 MHz, undershooting by up to 9% at typical, until the frequency stays within 0.5%.

The split is read from the frequency table of a lock run (clk averaged over each reference period). Slewing ends at the first window whose frequency, averaged over the eight windows centred on it (1 us), is within 2% of 64 MHz (``angleclock.pll.slew_end``). The average keeps a single window that dips into the band during the slew, or a ringing peak after it, from moving the result, and the wider band is entered on the steep approach. The lock time is the specification's, the start of the window from which every window stays within 0.5%, and settling is the rest. The earlier split ended slewing at the first window within 0.5%, which fell inside the undershoot's recovery and so moved with the same ringing peaks as the lock time. The model bench prints the slewing end of each of its 16 reference phases. For a transistor lock run,

.. code-block:: sh

   python3 -m angleclock.pll RUN_FOLDER/frequency.csv --enable-us 0.1

prints the same split, with en taken at 100 ns as in the lock deck (its buffer adds well under a nanosecond).

The model figures are the ranges over the 16 phases of the runs in record *Loop model* (``signoff sim signoff/angleclock.toml model --corner CORNER``, working tree of branch model at commit c02f6f8). The transistor lock times are those of the signed-off lock runs (README, section Results). Times are from en. The estimate takes d = 0.65 and the model bench's C1 + C2 and source current at V_lock.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - First clocked fdiv edge (ns)
     - Slewing estimate (us)
     - Slewing end, model (us)
     - Settling, model (us)
     - Lock time, model (us)
     - Lock time, transistors (us)
   * - typical
     - 0.684
     - 29.7
     - 8.82
     - 6.62 to 7.32
     - 2.25 to 3.50
     - 9.40 to 10.43
     - 10.1699
   * - slow
     - 0.355
     - 47.6
     - 7.40
     - 6.08 to 6.76
     - 2.63 to 4.00
     - 8.70 to 10.46
     - 10.4198
   * - fast
     - 0.918
     - 21.1
     - 7.78
     - 5.86 to 6.15
     - 1.75 at every phase
     - 7.61 to 7.90
     - 8.7949

The signed-off lock runs' frequency tables were not kept, so the transistor split with this measure has not been made at any corner. A lock run at typical for it (``signoff sim signoff/angleclock.toml lock --corner typical``, working tree of branch model at commit c02f6f8) reached the bench's 90-minute time-out after 87 CPU minutes on 8 cores shared with other simulations, and gave no table.

Slewing takes 60 to 80% of the model's lock time at every corner, and the filter's capacitance over the pump's charge current sets it, so the lock time follows V_lock. Start-up is under 1%. Only a pre-charge of the filter would shorten lock much further (a later mode). The slow corner's low lock voltage is offset by its low pump current, so it slews about as long as typical.

The reference phase moves the slewing end by 0.7 us at typical and slow and 0.3 us at fast. That spread is the slew's own: a straight line fitted to the windows between 80 and 160 MHz at typical, or the first window at or below 64 MHz, spread as widely over the phases. We have not traced its cause. The tables show a ragged slew, with the frequency of one window differing by up to 9 MHz from the next above 70 MHz, in a pattern that differs from phase to phase. Settling spreads by a further 1.25 us at typical and 1.4 us at slow, from the last ringing peak that crosses the 0.5% band or misses it. At the fast corner, where the damping is 0.77, no peak reaches the band edge and settling is 1.75 us at every phase.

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
