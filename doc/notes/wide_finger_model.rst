Wide single-finger devices do not act as repeated units
=======================================================

A mirror output drawn as one finger of W = 24 um did not copy three times the current of its 8 um unit.

Cause: the kit's model depends on finger width, so a 24 um finger is not three 8 um fingers.

Fix: every multiple of a unit is written with ``ng`` and the unit's finger width, so that mirror ratios hold in simulation as they will in layout.
