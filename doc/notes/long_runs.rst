Whole-loop runs were two to three times slower than needed
==========================================================

The first lock run of the whole loop had not finished 30 us after 30 minutes.

Cause: with no TMAX on the ``.tran`` line, ngspice caps its time step at TSTEP. The benches ask for a fine TSTEP (20 to 50 ps) so that the resampled clock edges are accurate, and the step cap then forced about 20,000 accepted points per microsecond.

Fix: every long transient gives TMAX explicitly (0.25 ns), so the step follows the truncation error while ``linearize`` still resamples on the fine TSTEP grid. The 1.2 us VCO run of the lock-voltage search took 33 s with a TMAX of 0.5 ns instead of 81 s, and its three frequencies moved by 0.3% or less. On a 1 us piece of the relock run, a TMAX of 1 ns took 49 s against 42 s at 0.25 ns, because more steps were rejected. Loosening reltol to 1e-3 cut that piece to 29 s but was not taken, because the kit's MOS models are known to stall on 'timestep too small' without gear and reltol = 1e-4.
