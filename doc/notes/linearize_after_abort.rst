A run cut short passed the span check
=====================================

Every bench that resamples its run with ``linearize`` checked the span of the written file against the run's stop time (``angleclock.waveform.require_span``). That check could never fail on such a file. ngspice's ``linearize`` builds its time axis from the ``.tran`` stop time, not from the last point computed, so after an aborted run it fills the missing tail with zeros and restores the last value at the stop time. A hand run of a small RC deck halted at 50 ns of 100 ns (``stop when time > 50n``) wrote exactly that: zeros from 50 ns on and the last value at 100 ns. The *Design review*, case E4, worked the power-down bench through it: a run that stopped at 20.5 us of 22.1 us with a true 5 uA would pass and print 1.0 uA.

Every transient deck now writes its raw last time point before ``linearize``, as one line ``run_end = SECONDS`` in a file of its own:

.. code-block:: text

   let run_end = time[length(time)-1]
   print run_end > powerdown.end

``angleclock.waveform.require_run_end`` reads that file and fails when it is missing, garbled, short of the stop time or past it. Each plain deck's post-script calls it before any figure is read. For the command benches, ``angleclock.ngspice.run`` reads the ``.tran`` card of every deck that it runs and checks the end file named in the deck, so a transient deck that writes no raw end time fails before it runs. ``ngspice.written`` and ``ngspice.raw_end`` give the two lines.

The DC sweep of ``bench/pump_sweep.sp`` and the pump and filter block runs of the model are not transient runs and write their raw points, so their own range checks read the real end. The block testbenches under ``bench/blocks/`` write no data file and print their figures from ``meas``.
