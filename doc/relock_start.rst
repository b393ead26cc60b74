Relock start sensitivity
========================

The relock bench starts the whole loop from a defined state. Both filter nodes start at V_lock + 20 mV, the ring carries a running-pattern ``.ic``, the divider and PFD start in a set state, and the first ref edge is placed at the first fdiv edge of a 300 ns pre-run. The bench prints the width of the first PFD pulse and refuses a start whose first pulse is wider than 2 ns.

The design review (case R1) asks for one more check of that start: moving the first ref edge by 20 ns either way must move settle_us by less than 5%. The bench reads the shift from the environment variable ``RELOCK_REF_SHIFT_NS``, which sign-off runs never set.

Runs
----

All three runs are at the typical corner (tt, 1.2 V, 27 C) on the schematic netlists, one after the other in their own output folders:

.. code-block:: sh

   RELOCK_REF_SHIFT_NS=0 signoff sim signoff/angleclock.toml relock --corner typical --out build/signoff/relock_shift_0
   RELOCK_REF_SHIFT_NS=20 signoff sim signoff/angleclock.toml relock --corner typical --out build/signoff/relock_shift_plus20
   RELOCK_REF_SHIFT_NS=-20 signoff sim signoff/angleclock.toml relock --corner typical --out build/signoff/relock_shift_minus20

They were run on commit d7c0dc1 with ``spice/``, ``bench/`` and ``angleclock/`` equal to that commit (``git diff --stat`` empty for them). The pump was therefore the committed one, before any change to its charge injection. The six block netlists and ``cells.spice`` that signoff copied into the three run folders are identical (same md5 sums), so all three figures come from the same circuit.

The shifted runs exit non-zero after printing their figures, as intended, because their first pulse is about 20 ns. Their figures were read from ``command.log`` in each run folder.

Results
-------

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

The test of case R1 is **unmet**. A 20 ns shift moves settle_us by +12.3% and -18.0%, against the 5% allowed. The relock rows themselves hold in all three runs (settle_us at most 2.47 us against 4 us, ripple_mv about 2.3 mV against 8 mV), and the ripple is unaffected by the start.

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

Not run
-------

- Only the typical corner was run with a shift. The slow corner, where case R1 found settling nearest to the 4 us row, was not.
- No model run was made, because the loop model is not built yet.
