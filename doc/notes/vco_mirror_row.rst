PMOS starving mirror drawn outside the matched row
==================================================

The NMOS that mirrors the ring's bias current into the PMOS diode (XMnm) was drawn among the devices beside the ring, away from the NMOS mirror row, and its enable cut switch (XMncut) sat in its source. Its drain-source voltage, its neighbourhood and its source potential all differed from those of the diode and the five starving NMOS that it must match, so the PMOS starving current could drift from the NMOS one by more than the mirror row's own mismatch (*Design review*, case E11).

The cut switch now sits in XMnm's drain, so that XMnm's source is on vss like every device of the row, and the switch's drop only takes drain headroom from it. XMnm is drawn in the NMOS mirror row, between the last stage and the right-hand dummy, with a dummy PMOS above it. Its drain leaves the row on Metal3 to the cut switch in the device block. LVS matches, DRC is clean, and every VCO row holds at the three corners (record *VCO mismatch spread* and the runs named in the README).
