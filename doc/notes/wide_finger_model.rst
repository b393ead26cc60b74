Wide single-finger devices do not act as repeated units
=======================================================

In a hand run of the pump's source mirror at typical, an output drawn as one finger of W = 24 um did not copy three times the current of its 8 um unit.

The kit's model depends on the finger width, so one 24 um finger is not three 8 um fingers.

We write every multiple of a unit with ``ng`` and the unit's finger width, so that mirror ratios hold in simulation as they will in layout.
