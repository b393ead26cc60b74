Offset testbench started the PFD in a wrong state
=================================================

The offset testbench failed with "outputs cross zero more than once". At skews of -1 to -4 ns the pump delivered about -1.88 pC a period, which is the 15 uA sink running for a whole 125 ns period.

The PFD was enabled straight from the operating point. Its flip-flops started metastable and settled with up held on, and the sweep, which begins at -4 ns, kept that state.

The testbench now gives the PFD its own enable, through a kit buffer, rising at 20 ns. The PFD therefore leaves reset idle ahead of the first reference edge at 50 ns. The measurement and its limits are unchanged.

The testbench also no longer carries the VCO and the divider. The hold source on vctrl absorbs any load on that node, so they could not change the figure. With them in, the operating point failed at the slow corner ("Transient op failed, timestep too small" at the enable buffer).
