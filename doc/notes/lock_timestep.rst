Slow-corner lock run stopped on 'timestep too small'
====================================================

After the divider's rail clamp was added, the lock run at the slow corner stopped at 7.1679 us with ngspice's 'Timestep too small', reported at the internal node of the kit buffer that drives ref (``xref_buffer.net1``). The same deck, cut to 8 us and run again by hand, stopped at the same instant, so the failure is repeatable and not a matter of load on the machine.

The reference and enable generators drove their kit buffers straight from ideal sources. We did not find which event the solver failed on, because the buffer's input was steady at that instant.

Each generator now reaches its buffer through 1 kOhm of rppd and 50 fF of cable, as a bench generator would. Three hand runs of the slow deck to 8 us passed the failing instant: with that cable, with ``rshunt = 1e12`` on the original deck, and with both. We kept the cable, since it changes the bench and not the solver. Only the lock bench was changed, because every other bench ran through at every corner in the same ``signoff run``.
