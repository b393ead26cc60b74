Model bench over its CPU budget
===============================

With 16 reference phases added, the model bench had to stay within 5 CPU minutes a corner, block runs included. Run as it was, on a machine of 8 cores shared with other simulations, its block runs alone took 11.1 CPU minutes at the fast corner (``signoff sim signoff/angleclock.toml model --corner fast``, 667 s, on the tree of commit c4a0e07). The VCO table took 10.8 of them, 4.8 us of the ring with its divider and clk load in 0.4 us steps, and one Icarus run of the loop model took 14.8 s, so 16 of them would have added 4 minutes.

Two changes brought it back:

- The VCO table's steps were cut to 0.11 us, measured from 30 ns after each step, and its first point (0 V, with the ring's start from en) is held for two steps. In the 0.4 us run at the fast corner every step settled within 0.05% in 30 ns, and the frequency read from 60 to 160 ns after a step agreed with the one from 150 to 400 ns within 0.002%. A settled simulated ring has no jitter, so the frequency is read from two rising edges or more, and 80 ns holds two periods down to 25 MHz (the slow floor is 26.6 MHz).
- The loop model is stepped every 1 ns in place of 0.1 ns, and its filter update and table look-ups are static rather than automatic, which Icarus runs much faster. One run at typical fell to about 1.1 s, and the 16 runs took 13 to 31 s at the three corners. Over six reference phases at typical, the lock times were equal to four decimals with either step, and the frequency averaged over any reference period differed by at most 0.034 MHz (0.05%).

With both, and the 16 phases, the bench took 3.40, 2.52 and 4.90 CPU minutes at typical, slow and fast (record *Loop model*). The fast corner kept under 2% of headroom in that run and took 3.73 CPU minutes in a second one on a less busy machine, so a busy machine can take it over the budget again. The VCO's lost edge that the coarser step exposed is a note of its own (*Loop model's VCO lost an edge on a coarse step*).
