Lock-voltage search missed at ff_cold
=====================================

The relock, offset and pump_follower benches find their corner's lock voltage from VCO runs at fixed control points (``angleclock.vlock``): three coarse points at 0.2, 0.5 and 0.8 of the supply, a parabola through them, then three fine points 40 mV apart about its estimate. In ``make crossings`` on the extracted VCO, pump_follower at ff_cold (ff, 1.32 V, -40 C, bcs) failed twice over (record *Crossings*).

First, the VCO-point run with its 0.25 ns maximum step stopped on ngspice's 'timestep too small' at 508.6 ns, the failure of note *Fast-corner runs stopped on 'timestep too small'*. With a 0.1 ns step it ran, but the parabola put the lock point at 0.940 V, 57 mV above the 0.883 V that vco_tune gives there, and the fine points (59.12 to 49.55 MHz) did not bracket 64 MHz. At ff_cold the loop locks near the knee where the floor takes over from the control leg, and a parabola through points 0.4 V apart does not follow that bend.

The VCO-point run now takes the 0.1 ns maximum step, and a fine window that misses 64 MHz moves along the straight line through its outer points, at most three windows, before the search fails. At ff_cold the second window held the lock point, 0.874 V, and the follower's overshoot there is 0.035% (``signoff sim crossings/angleclock.toml pump_follower --corner ff_cold -j 1``, working tree of commit 4f5ed22 with this change). At the sign-off corners the first window already bracketed 64 MHz, so only the smaller step moves their lock voltages.
