The kit's well tap broke the buried-layer spacing between stages
================================================================

The first drawing placed the kit's ``ntap1`` PCell along the vdd rail of each stage cell. The PCell draws an nBuLay rectangle 0.24 um beyond its active area, so two abutted cells left 0.12 um between their buried layers, and KLayout's deck reported NBL.b (1.5 um space) at every cell boundary.

We draw the well tap in the cell itself: an active strip under the rail, two rows of contacts and the n-well, without nBuLay. It needs no buried layer, and the rails and taps of abutted cells now join without a gap. The kit's ``ptap1`` has no buried layer and stays as it is.
