Relock start sensitivity
========================

The relock bench starts the whole loop from a defined state. Both filter nodes start at V_lock + 20 mV, the ring carries a running-pattern ``.ic``, the divider and PFD start in a set state, and the first ref edge is placed at the first fdiv edge of a 300 ns pre-run. The bench prints the width of the first PFD pulse and refuses a start whose first pulse is wider than 2 ns.

The design review (*Design review of the plan*, case R1, as corrected in case D2 of its part *Review of the corners and the drawn VCO*) asks for one more check of that start: moving the first ref edge by 2 ns either way must move settle_us by less than the larger of 5% and one reference period (0.125 us). Runs with the edge moved by 20 ns either way are kept as information. The bench reads the shift from the environment variable ``RELOCK_REF_SHIFT_NS``, which sign-off runs never set.

settle_us is the start of the first reference window after which the clk frequency, averaged over each window, stays within 0.5% of 64 MHz. The windows start at the ref edges, so settle_us carries the shift itself, and it otherwise moves in steps of one reference period.

Run on the current design
-------------------------

One run of the make target, from the project's root:

.. code-block:: sh

   make relock-start JOBS=1

It runs ``bench/relock_start.py typical``, which runs the relock bench five times at the typical corner (tt, 1.2 V, 27 C), one after the other, with the first ref edge moved by 0, +2, -2, +20 and -20 ns. Each is ``signoff sim signoff/angleclock.toml relock --corner typical -j 1 --out build/relock_start/typical/shift_SHIFTns`` with ``RELOCK_REF_SHIFT_NS`` set. The script reads each run's figures from its ``command.log``, writes ``build/relock_start.csv`` and prints the verdict.

The run was made on a copy of the working tree of commit 4f5ed22, with no change, and with ``PYTHONPATH`` set to the root of that copy so that the scripts import that tree's package. The VCO is the drawn one, extracted by signoff from ``build/gds/vco.gds``; every other block is its schematic netlist. The target's ``layout`` step rewrote that GDS file, which differs from the one it replaced only in its date fields. The ``cells.spice`` that signoff wrote into the five run folders is identical in all five (same md5 sum), so all figures come from the same circuit. The target took 46.8 minutes of wall time and 46.7 CPU minutes, about 9.3 CPU minutes a relock run (with its VCO points and pre-run) on a loaded machine, against about 6 in *Kit and tool notes*, section CI time, measured on the first cut. The target exited 0.

Every shifted run exits non-zero after printing its figures, as intended, because its first PFD pulse is wider than the bench's 2 ns. That includes the two 2 ns runs: the shift adds to the first pulse of about 0.4 ns that the defined start leaves, so their first pulses are 2.37 and 2.45 ns. The script reads the figures that each run printed before it stopped.

Results
-------

.. list-table::
   :header-rows: 1

   * - Shift (ns)
     - First ref edge (ns)
     - First pulse (ns)
     - settle_us
     - Change from 0 ns (us)
     - Change from 0 ns
     - ripple_mv
   * - 0
     - 75.172
     - 0.4445 (UP)
     - 2.3252
     - reference
     - reference
     - 0.196
   * - +2
     - 77.172
     - 2.3665 (DN)
     - 2.3272
     - +0.0020
     - +0.1%
     - 0.198
   * - -2
     - 73.172
     - 2.4499 (UP)
     - 2.3232
     - -0.0020
     - -0.1%
     - 0.195
   * - +20
     - 95.172
     - 20.3674 (DN)
     - 2.7202
     - +0.3950
     - +17.0%
     - 0.243
   * - -20
     - 55.172
     - 20.0641 (UP)
     - 1.9302
     - -0.3950
     - -17.0%
     - 0.206

V_lock is 0.6789 V in all five runs, and vctrl ends at 0.6800 V.

Check of cases R1 and D2
------------------------

- Allowed change: the larger of 5% of 2.3252 us (0.1163 us) and one reference period (0.125 us), that is 0.125 us.
- +2 ns: settle_us moves by +0.0020 us. Met.
- -2 ns: settle_us moves by -0.0020 us. Met.

The check is **met**: ``bench/relock_start.py`` printed ``relock start: PASS``. Both 2 ns runs settle in the same reference window as the unshifted run, and their change is the shift itself.

The 20 ns runs are information. Each settles three windows away from the unshifted run (three windows are 0.375 us, plus the 0.020 us shift), later for +20 ns and earlier for -20 ns. The relock rows themselves hold in all five runs: settle_us at most 2.72 us against the specification's 4 us, and ripple_mv at most 0.243 mV against its 8 mV.

Margin of the check. The +2 ns run enters the 0.5% band in the window that starts at 2.327 us, with an error of +0.48%, close to the band's edge. Had it entered one window later, its change would have been 0.125 + 0.002 = 0.127 us, which is not less than the 0.125 us allowed: the allowance takes a jump of one window, but not a jump of one window together with a 2 ns shift in the same direction. This run does not jump, so the check is met, but by the window's reading and not by a wide margin.

The windowed frequency errors show the transients. They were recomputed from the stored waveforms of each run, with no new simulation, by:

.. code-block:: python

   from pathlib import Path
   from angleclock import pll
   from angleclock.waveform import read_wrdata

   for shift in ["+0", "+2", "-2", "+20", "-20"]:
       data = read_wrdata(Path(f"build/relock_start/typical/shift_{shift}ns/spec/relock/typical/relock.wrdata"), ["v(clk)", "v(ref)"])
       settled = pll.settling(data["time"], data["v(clk)"], data["v(ref)"], 1.2, 0.0)
       print(shift, settled.windows, (settled.frequency / 64e6 - 1) * 100)

- With no shift, the first window reads -4.86%, the error turns positive in the window that starts at 0.70 us, peaks at +1.35%, and reads +0.57% and then +0.45% in the windows that start at 2.20 and 2.33 us, so the run settles at 2.325 us.
- With +2 ns, the first window reads -5.21% and the error peaks at +1.36%, and the windows that start at 2.20 and 2.33 us read +0.60% and +0.48%.
- With -2 ns, the first window reads -4.51% and the error peaks at +1.34%, and the windows that start at 2.20 and 2.32 us read +0.53% and +0.42%.
- With +20 ns, the first window reads -8.22% and the error peaks at +1.60% near 1.6 us before it enters the band at 2.72 us.
- With -20 ns, the first window reads -1.60% and the error peaks at +1.78% near 0.8 us but falls faster, entering the band at 1.93 us.

Not run
-------

- Only the typical corner was run with a shift. The slow corner, where the relock settling row is nearest its limit (3.076 us in the README, section Results), was not.
- No model run was made, because the loop model was not built when these runs were made.

Earlier record: the first cut at 20 ns
--------------------------------------

This is the record made before case D2, on the first cut at commit d7c0dc1, with every block simulated from its schematic netlist and the pump before any change to its charge injection. At that time case R1 asked for a 20 ns shift to move settle_us by less than 5%. Its figures are of that circuit and not of the current design.

All three runs are at the typical corner (tt, 1.2 V, 27 C) on the schematic netlists, one after the other in their own output folders:

.. code-block:: sh

   RELOCK_REF_SHIFT_NS=0 signoff sim signoff/angleclock.toml relock --corner typical --out build/signoff/relock_shift_0
   RELOCK_REF_SHIFT_NS=20 signoff sim signoff/angleclock.toml relock --corner typical --out build/signoff/relock_shift_plus20
   RELOCK_REF_SHIFT_NS=-20 signoff sim signoff/angleclock.toml relock --corner typical --out build/signoff/relock_shift_minus20

They were run on commit d7c0dc1 with ``spice/``, ``bench/`` and ``angleclock/`` equal to that commit (``git diff --stat`` empty for them). The pump was therefore the committed one, before any change to its charge injection. The six block netlists and ``cells.spice`` that signoff copied into the three run folders are identical (same md5 sums), so all three figures come from the same circuit.

The shifted runs exit non-zero after printing their figures, as intended, because their first pulse is about 20 ns. Their figures were read from ``command.log`` in each run folder.

First-cut results
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Shift (ns)
     - First ref edge (ns)
     - First pulse (ns)
     - settle_us
     - Change from 0 ns
     - ripple_mv
   * - 0
     - 75.326
     - 0.446 (UP)
     - 2.2004
     - reference
     - 2.295
   * - +20
     - 95.326
     - 20.367 (DN)
     - 2.4704
     - +12.3%
     - 2.274
   * - -20
     - 55.326
     - 19.896 (UP)
     - 1.8054
     - -18.0%
     - 2.280

Held to case R1 as it then stood, the test was **unmet**: a 20 ns shift moved settle_us by +12.3% and -18.0%, against the 5% then allowed. The relock rows themselves hold in all three runs (settle_us at most 2.47 us against 4 us, ripple_mv about 2.3 mV against 8 mV), and the ripple is unaffected by the start.

Note that settle_us is the start of the first reference window after which the clk frequency, averaged over each window, stays within 0.5% of 64 MHz. It therefore moves in steps of one reference period (125 ns, 5.7% of 2.2 us), plus the shift itself. The shifted runs settle two windows later and three windows earlier, so the miss is a real change of the transient and not the step size alone. The windowed frequency errors show it. They were recomputed from the stored waveforms of each run, with no new simulation, by:

.. code-block:: python

   from pathlib import Path
   from angleclock import pll
   from angleclock.waveform import read_wrdata

   for run in ["relock_shift_0", "relock_shift_plus20", "relock_shift_minus20"]:
       data = read_wrdata(Path(f"build/signoff/{run}/spec/relock/typical/relock.wrdata"), ["v(clk)", "v(ref)"])
       settled = pll.settling(data["time"], data["v(clk)"], data["v(ref)"], 1.2, 0.0)
       print(run, settled.windows, (settled.frequency / 64e6 - 1) * 100)

The three runs compare as follows:

- With no shift, the first window reads -5.5% and the error crosses zero near 0.7 us, peaks at +1.45% and enters the 0.5% band at 2.20 us.
- With +20 ns, the first window reads -9.6%, and the error peaks at +1.75% before it enters the band at 2.47 us.
- With -20 ns, the first window reads -1.8%, and the error peaks at +1.83% near 0.8 us but falls faster, entering the band at 1.81 us.

A 20 ns first pulse at 15 uA moves about 0.3 pC, which is 23 mV on C2 alone before it shares into C1 (2.1 mV over C1 + C2). Together with the 20 ns of phase error it starts, this is a different initial state, and the loop's transient follows it.

What this means for the other rows:

- The relock settling row at typical has about 0.4 us of start dependence at this skew, well inside its 4 us limit.
- The model's agreement row (20%) is of the same size as this sensitivity, so the model must start from the bench's own state and skew, as the fix of case R1 requires.

Not run in the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

- Only the typical corner was run with a shift. The slow corner, where case R1 found settling nearest to the 4 us row, was not.
- No model run was made, because the loop model was not built when these runs were made.
