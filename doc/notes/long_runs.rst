Whole-loop runs were two to three times slower than needed
==========================================================

The first lock run of the whole loop (``signoff sim signoff/angleclock.toml lock --corner typical``) had not finished its 30 us after 30 minutes.

With no TMAX on the ``.tran`` line, ngspice caps its time step at TSTEP. The benches ask for a fine TSTEP (20 to 50 ps) so that the resampled clock edges are accurate, and the cap then forced a step of at most 50 ps through the whole run.

Every long transient now gives TMAX explicitly (0.25 ns), so the step follows the truncation error while ``linearize`` still resamples on the fine TSTEP grid. The lock run then took 26 minutes at typical. In hand runs of copies of the bench decks:

- The 1.2 us VCO run of the lock-voltage search took 33 s with a TMAX of 0.5 ns instead of 81 s with none, and its three frequencies moved by 0.3% or less.
- On a 1 us piece of the relock run, a TMAX of 1 ns took 49 s against 42 s at 0.25 ns, because more steps were rejected.
- Loosening reltol to 1e-3 cut that piece to 29 s, but we did not take it, because the kit's MOS models are known to stall on 'timestep too small' without gear and reltol = 1e-4.
