Divider's gated rail floated in power-down
==========================================

Once the VCO benches carried the real divider as their load, ``vco_start`` failed at the slow corner in a full ``signoff run``. Its operating point, taken with en low, did not converge ("Transient op failed, timestep too small"), and the lock bench at slow needed ngspice's transient fallback for its own operating point.

While en is low, the divider's PMOS header is off and nothing else held its gated rail. At -40 C the leakage that would pull the rail and the TSPC nodes down is tiny, so those nodes were nearly floating and the operating point had no well-defined solution.

We added a minimum NMOS that holds the gated rail at vss while en is low. Every divider node is then defined in power-down, as the plan asks for every node of the IP. ``signoff sim signoff/angleclock.toml vco_start --corner slow`` then gave 92.05 ns with vctrl at the supply. The header's off current at the fast corner now flows through this clamp, which costs a few nanoamperes.
