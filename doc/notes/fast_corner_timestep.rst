Fast-corner runs stopped on 'timestep too small'
================================================

With the resized control leg and the extracted VCO, ``vco_tune`` and ``relock`` at the fast corner (ff, 1.32 V, 105 C, bcs) stopped on ngspice's 'timestep too small' between 3.2 and 5.8 us, once the control voltage neared the top of the range. ngspice blamed the idle enable buffer (``xen_buffer.net1``) or the en net, which do not move at that time. Driving en through its rppd wire or through a kit buffer made no difference, and neither did gmin 1e-15, abstol 1e-13 with vntol 1e-7, or maxord 2.

Two settings let the run finish with the same figures: ``method=trap`` (f at VDD - 0.25 V 46.16 MHz) and ``rshunt=1e12`` with gear (46.04 MHz). We added ``rshunt=1e12`` to the ``[spice]`` options of every configuration. It puts 1 TOhm from every node to ground, which draws 1.3 pA at the supply and moves no figure that the benches print.

``rshunt`` did not cure ``relock`` at the fast corner, which still stopped between 1.0 and 3.9 us. Neither did ``method=trap`` (it stopped in the pre-run), gmin 1e-11, ``rshunt=1e9``, the floor resistor at its first-cut length, or driving en through 100 Ohm in place of its kit buffer. A maximum step of 0.1 ns in place of 0.25 ns let it finish (settle_us 1.82 us, first pulse 0.32 ns), so the relock deck takes that step at every corner.

In the clean-clone run of commit ab6f593 the same failure stopped ``vco_tune`` at the fast corner at 6.5 us and the 30 us lock run at 6.8 us, although ``vco_tune`` had passed there with ``rshunt`` on the layout before its last track change. Both decks now take the 0.1 ns maximum step too. With it, ``vco_tune`` at the fast corner finished (f at VDD - 0.25 V 46.19 MHz, floor 43.30 MHz). The 30 us lock run at the fast corner then finished too: 8.79 us in a hand run and in the clean-clone ``.ci/run`` of commit 3bb3efd, at about 40 to 52 minutes a run (record *Lock run tolerances*).
