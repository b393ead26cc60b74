Lock detector
=============

The lock detector (``rtl/lock_detect.sv``) tells the switching controller that the loop runs at 64 MHz. It counts divided clock edges in windows of 32 reference cycles and asserts lock after two consecutive windows whose counts are each within one edge of 32. Any window outside that drops lock, and en low clears it at once. A watchdog clears lock when the reference stops, since a detector clocked by ref alone would then close no more windows. The logic is synthesised on sg13g2_stdcell through the stock ORFS flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - input
     - 8 MHz reference, which clocks the windows
   * - ``fdiv``
     - input
     - divided VCO clock, whose rising edges are counted
   * - ``en``
     - input
     - enable, active high. Low is an asynchronous reset of every register.
   * - ``lock``
     - output
     - lock, registered in the reference domain

Design
------

The detector has two clock domains, each with its own reset synchroniser. en low clears both synchronisers at once, and each releases its domain on the second edge of its own clock.

- In the fdiv domain an 8-bit Gray counter counts fdiv edges. A 6-bit count would alias, since a VCO stuck near 192 MHz gives 96 edges a window, which six bits read as 32. Eight bits cover the fastest VCO, about 125 edges a window at f(0) of 250 MHz.
- In the reference domain the Gray count passes a two-flop synchroniser and is converted to binary. One reference edge after release primes the window with the current count, and every 32 edges after that the difference from the window's start is judged. lock is set when this window and the previous one are both within 31 to 33 edges.
- The watchdog counts ref edges in a 3-bit Gray count in the reference domain and synchronises it into the fdiv domain, which never stops while enabled because the VCO floor holds it above 20 MHz. After four fdiv edges in a row with no change of that count, the fdiv domain raises ``ref_lost``. The count changes at every ref edge, so even with ref edges alternating 1.5 ns early and late about fdiv no more than one fdiv edge in a row sees it unchanged. The count wraps after 8 reference cycles (1 us), far longer than the slowest fdiv period (400 ns at 20 MHz), so a slow fdiv never sees a running reference as stopped.
- A running reference looks stopped whenever fdiv runs above four times ref (the VCO above 256 MHz), because four fdiv edges then fit between two ref edges. This happens at the start of a run at the fast corner, where f(0) is 287 MHz, and more so when cold. ``ref_lost`` then rises and falls again about once a reference cycle (236 times in 30 us with fdiv at five times ref) and restarts the windows each time. It cannot set lock, because the windows are cleared before they close and a window at that rate would count far more than 33 edges anyway. Once fdiv falls below four times ref the windows run as usual. The bench's fdiv_five_times case holds it.

Lock itself crosses reset domains. A stopped reference clocks nothing, so ``ref_lost`` reaches the window logic as an asynchronous clear of the window's reset synchroniser, which clears lock at once. The window logic is released again two ref edges after ``ref_lost`` falls, and then starts from a fresh priming edge, so a restarted reference needs two whole windows before lock asserts again. The window's reset synchroniser also waits for the reference domain's own release, so the count synchroniser is full before the first window is primed.

Timing
------

A window is 32 reference cycles, 4 us. Reset release takes four reference edges and priming one, so the second window ends at the 69th ref edge after en at the earliest, between 8.5 and 8.625 us after en. Once the loop is settled, the first whole window ends within two windows, and the second one window later, so lock asserts within three windows and six reference cycles (12.75 us) of the time from which every fdiv period is within 0.5% of 125 ns. The testbench holds lock to that bound, measured from the model's own settling.

After the last ref edge the fdiv domain sees the count change for the last time on its third edge, and ``ref_lost`` rises on the seventh. The first of these edges comes within one fdiv period of the last ref edge. As the reference stops, the VCO slides from 64 MHz towards its floor and never below it, so no fdiv period exceeds the floor's 240 to 320 ns, and lock falls within 7 x 320 ns = 2.24 us of the last ref edge. The testbench holds it to 3 us.

Constraints
-----------

The flow's constraints (``flow/lock_detect.sdc``) time ref_clk at 125 ns and fdiv at 32 ns. fdiv runs at 8 MHz in lock, but up to about f(0)/8, 31 MHz at the fast corner, during acquisition, and at three times its rate in the testbench's fault case. The two clocks are asynchronous groups, because every crossing goes through a two-flop synchroniser of a Gray count or through the asynchronous clear of a reset synchroniser. en is a false path, since it is an asynchronous reset released through a synchroniser in each domain. lock has an output delay of 25 ns on ref_clk. Every delay is derated by 5% (0.95 early, 1.05 late).

Verification
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figure
   * - ``lock_detect``
     - the model's block runs at typical, then ``tb/lock_detect_tb.sv`` around the loop model with those parameters, in Icarus
     - failures
   * - ``lock_detect_reset``
     - ``tb/lock_detect_reset_tb.sv``, the RTL alone, in Icarus
     - unknown_outputs
   * - ``lock_detect_flow``
     - the stock ORFS flow for ihp-sg13g2, then OpenSTA at each corner
     - route_violations, setup_slack_ns, hold_slack_ns

Each is a command bench with ``no_corners``, and its rows are read at the typical corner. The ``lock_detect`` bench lists the analog blocks in ``cell``, so that signoff hands it the typical corner's header and netlist, and makes the loop model's block runs there in the same run (record *Loop model*). No parameter file is committed. A bench that cannot compile, run or parse its output exits non-zero.

The self-checking testbench runs sixteen cases in one simulation, each from a disabled loop. It overrides the detector's ref or fdiv, or the reference of both, where a case needs it. A directed fdiv stream places each edge from its own index on a grid of 4 us over N, starting 40 ns after a ref edge, so every window counts exactly N edges and none lands on a sampling edge.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Pass
   * - lock_after_enable
     - en rises, 30 us run
     - lock between 8.5 us and the bound above, and held to the end of the run
   * - clear_on_disable
     - en falls after lock
     - lock low 1 ns later
   * - ref_held_high, ref_held_low
     - one window after lock, the reference of the loop and the detector stops high or low
     - lock falls within 3 us of the last ref edge and stays low for three windows
   * - ref_absent
     - en rises with the reference held low, 30 us
     - lock never asserts
   * - fdiv_three_times
     - the detector's fdiv replaced by a 24 MHz clock, 30 us
     - lock never asserts
   * - fdiv_stopped
     - the detector's fdiv held low, 30 us
     - lock never asserts
   * - ref_alternating
     - after lock, the detector's ref edges alternate 1.5 ns early and late about the loop's fdiv edges, five windows
     - lock never drops
   * - fdiv_30_edges, fdiv_34_edges
     - the detector's fdiv replaced from en by a directed stream of 30 or 34 edges a window, six windows
     - lock never asserts
   * - fdiv_31_edges, fdiv_33_edges
     - the same with 31 or 33 edges a window
     - lock asserts at the end of the second window (8.5 to 8.625 us after en) and holds
   * - lock_after_two_windows
     - the same with 32 edges a window
     - lock low just after the first window ends (4.625 us after en) and asserted at the end of the second
   * - bad_window_after_lock
     - 32 edges a window, with four edges left out in the middle of the second window after lock
     - lock falls at the end of that window, 8 us after lock, and returns after exactly two good windows, 16 us after lock (each within 1 ns)
   * - ref_skew_period_three
     - after lock, the detector's ref edges run 1.5 ns early, late, late about the loop's fdiv edges, a pattern whose period does not divide 32, five windows
     - lock never drops
   * - fdiv_five_times
     - the detector's fdiv replaced by a 40 MHz clock, 30 us, so the watchdog fires with the reference running
     - lock never asserts. The detail gives how often ``ref_lost`` rose.

The reset test starts with every input unknown, drives en low with no clock, and then runs the clocks through en pulses, stopped clocks, each clock alone, a stopped and restarted reference and fdiv at three times its rate. It samples lock every nanosecond and at every change, and counts every unknown value.

The planted fault ``tests/faults/lock_detect_narrow_counter.patch`` narrows the fdiv counter to six bits, so 96 edges a window read as 32. The fdiv_three_times case then fails.

Results
-------

``signoff sim signoff/angleclock.toml lock_detect --corner typical --out build/sim_lock_detect`` ran on the working tree of branch model at commit c02f6f8, from the project's root with ``PYTHONPATH`` set to it. Its block runs gave V_lock 0.6836 V, Kvco -152.88 MHz/V, f(0) 198.51 MHz, the first clocked fdiv edge 29.67 ns after en on the fifth clk edge, and a C1 discharge time constant of 264.4 ns. It printed ``failures = 0`` and met its row, in 4.6 CPU minutes (275.9 s of user and system time), of which the testbench took about 26 s and the VCO table most of the rest.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - lock_after_enable
     - lock at 16.56 us. Every fdiv period was within 0.5% from 10.19 us, so the bound was 22.94 us.
   * - clear_on_disable
     - lock low 1 ns after en fell
   * - ref_held_high
     - lock fell 1.09 us after the last ref edge (limit 3 us)
   * - ref_held_low
     - lock fell 0.96 us after the last ref edge (limit 3 us)
   * - ref_absent, fdiv_three_times, fdiv_stopped
     - lock stayed low for 30 us
   * - ref_alternating
     - lock held over five windows. The model's fdiv edges sat 0.01 ns after ref on average.
   * - fdiv_30_edges, fdiv_34_edges
     - lock stayed low for 24 us
   * - fdiv_31_edges, fdiv_33_edges
     - lock at 8.594 us, held
   * - lock_after_two_windows
     - lock low at 4.625 us, asserted at 8.594 us
   * - bad_window_after_lock
     - lock fell 8.000 us and returned 16.000 us after it asserted
   * - ref_skew_period_three
     - lock held over five windows
   * - fdiv_five_times
     - lock stayed low for 30 us, while ``ref_lost`` rose 236 times

The windows start about 0.56 us after en, so they end at 4.56, 8.56, 12.56 and 16.56 us, and lock asserted at the end of the second good window after the loop settled. Lock fell in about 1 us, well inside the 2.24 us bound, because the VCO had not yet slowed to its floor when the seventh fdiv edge came.

The RTL has not changed since the reset test and the flow below, which ran on a copy of the working tree of commit f758906 with the lock detector added, so they were not rerun.

``signoff sim signoff/angleclock.toml lock_detect_reset --corner typical -j 1 --out build/ld_reset`` printed ``unknown_outputs = 0`` over 87,036 samples and met its row, in about 2 CPU seconds.

``signoff sim signoff/angleclock.toml lock_detect_flow --corner typical -j 1 --out build/ld_flow`` ran the ORFS flow under ``$FLOW_HOME`` on two threads in 2.8 minutes of wall time and 4.4 CPU minutes, and met all three rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - setup slack (ns)
     - 30.10
     - 31.22
   * - hold slack (ns)
     - 0.262
     - 0.110
   * - route violations
     - 0
     -

The worst setup path is the fdiv domain's Gray counter at 32 ns, and the worst hold paths are the synchroniser flops of both domains. The placed design has 336 cells (63 registers, 14 clock buffers and 20 repair buffers) in 5,833 um^2, on a core of 17,972 um^2 at 30% utilisation, inside a die of 29,361 um^2. The slack is read by OpenSTA from the final database and its extracted parasitics, one corner at a time, with the derate set again in that session.

The planted fault was applied with ``patch -p1`` to a second copy of the tree of commit f758906 with the detector added, before the directed cases existed, and ``bench/lock_detect.py`` was run there by hand with ``SIGNOFF_DIR`` set. It printed ``failures = 1``, the fdiv_three_times case (lock asserted), and every other case passed. signoff's faults check was not run, and the fault was not rerun against the present bench.

Wrong lock rules
----------------

A bench that only watches the loop lock cannot tell a wrong rule from the right one: with windows ending at 4.56, 8.56 and 12.56 us and the loop settled from 10.19 us, a detector that locks after one good window asserts at 12.56 us, inside lock_after_enable's accepted range (*Design review*, case E1). The directed cases were added for this. Three detectors with a wrong rule are kept as patches, each marked in its first lines as a deliberate test bug:

.. list-table::
   :header-rows: 1

   * - Patch in ``tests/cases``
     - Wrong rule
   * - ``lock_detect_mutant_one_window.patch``
     - lock asserts after one good window
   * - ``lock_detect_mutant_never_drop.patch``
     - lock never drops on a bad window, only on en or the watchdog
   * - ``lock_detect_mutant_wide_count.patch``
     - a window is good with 26 to 38 edges

``make lock-detect-mutants`` (``bench/lock_detect_mutants.py``) copies the working tree's files and the drawn VCO to ``build/mutants/NAME``, applies one patch there, runs ``signoff sim signoff/angleclock.toml lock_detect --corner typical`` in the copy, and lists the cases that failed. It exits non-zero when a mutant passes the bench or its run gives no failure count. None of this is a switch in the RTL.

``make lock-detect-mutants`` ran on the working tree of branch model at commit 5c673b8 (the copies were made as each mutant started, and the commits in between changed documentation only) and caught all three (``mutants_missed = 0``) in 13.1 CPU minutes, about 4.4 a mutant, almost all of it the block runs. Every other case of each mutant passed.

.. list-table::
   :header-rows: 1

   * - Mutant
     - failures
     - Failed cases
   * - one_window
     - 4
     - fdiv_31_edges and fdiv_33_edges (lock at 4.594 us, expected 8.500 to 8.625 us), lock_after_two_windows (lock high at 4.625 us), bad_window_after_lock (lock returned 12.000 us after lock, expected 16.000 us)
   * - never_drop
     - 1
     - bad_window_after_lock (lock never fell)
   * - wide_count
     - 3
     - fdiv_30_edges and fdiv_34_edges (lock at 8.595 and 8.594 us, expected low), bad_window_after_lock (lock never fell, since 28 edges lie within 26 to 38)

lock_after_enable passed for all three, as *Design review*, case E1, found for one_window.

What was not run: the reset test on the synthesised netlist, DRC and LVS of the routed detector, and the testbench around the model at any corner but typical.
