Lock detector unknown in the transistor lock run
================================================

The first whole lock run with the lock detector through d_cosim (typical, 30 us, on a copy of the working tree of commit f758906 with the detector added) printed lock_assert_us = 8.5452, the earliest time at which two windows can end. The lock output was in fact at 0.600 V from 8.6456 us to the end of the run, half the supply, which is what the output bridge drives for an unknown logic value. It crossed the 0.6 V threshold by a few microvolts, so the post-script read it as a rise.

Every register of the detector clears on a falling edge of en, and en is low from time zero in the bench. d_cosim hands Icarus an input only when it changes, so en was low from the start with no edge. The reference domain was cleared anyway by ref edges that came while en was low, but fdiv does not toggle while the VCO is off, so the fdiv domain's reset synchroniser rose from unknown to high without passing low, and the Gray counter stayed unknown. The first window compare that used it made lock unknown. A real flop's asynchronous clear follows the level of en, so the circuit has no such state, and the RTL is the usual form for it.

The lock bench now compiles the detector inside a wrapper, ``tb/lock_detect_cosim.sv``, that shows en high for the first picosecond, so a low en at power-up reaches the detector as an edge. A 14 us run with ideal sources and the wrapper reads lock at 0 V at 4 us and at 1.2 V at 13 us, where the same run without it read 0.6 V. The lock post-scripts also refuse a lock edge after which the output is not at a rail 1 ns later (``angleclock.pll``, with a test), so an unknown output fails the bench instead of passing as lock.
