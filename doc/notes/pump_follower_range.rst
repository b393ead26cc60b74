Pump follower out of range at the fast corner's lock point
==========================================================

The first pump held its dummy node at out with one five-transistor follower whose input pair was PMOS. Its input range ended at 0.80 V at typical, 0.50 V at slow and 0.95 V at fast, while the fast corner locked at 0.93 V. At a lock point outside the range, dummy no longer tracks out and each switch edge shares charge between the two (about 7.5 fC for 0.5 V on 15 fF).

We added a second five-transistor amplifier with an NMOS input pair, a PMOS mirror and a 2.5 uA tail from nbias, which drives the same dummy node. The PMOS pair serves the low end of the lock range and the NMOS pair the top end. Two more hold devices keep its tail and mirror off while en is low.

The ``pump_follower`` bench now takes its 20 mV step about each corner's own V_lock, found from the VCO points. On the working tree of this change (extracted VCO) the overshoot there was 0.033% at typical, 0% at slow and 0.069% at fast, and the follower's step gain stayed at 0.8 or more from 0.25 V to about 0.95 V at typical and fast and to 0.83 V at slow (``signoff sim signoff/angleclock.toml pump_follower`` at each corner). At the fast corner it still falls to a step gain of 0.75 at VDD - 0.25 V (1.07 V), where the idle source stack and the NMOS half run out of headroom. Doubling the NMOS tail did not help.
