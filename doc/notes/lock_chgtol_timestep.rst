Lock runs with a large chgtol stopped on fast edges
===================================================

With ``chgtol = 1e-12`` the 30 us lock run stopped on 'timestep too small' at every corner, with the step collapsed to about 1e-22 s. Both typical stops came 0.37 ns after a falling ref edge (2.20787 us with the lock detector, 3.33287 us without it, the second blamed on ref_source), which looked like a node with almost no capacitance in the PFD's input stage.

We cut the typical deck to 2.21 us, saved every node and read the last accepted points. The run failed while ref fell through the kit buffer and the PFD's ref flip-flop armed, with every step at the 0.1 ns maximum. ref_source had undershot to -16 mV. We found no node without capacitance there: ref_source carries the 50 fF of cable, and every PFD transistor has its junction areas.

Cut-deck runs of the typical lock deck with ``chgtol = 1e-12`` and the 0.1 ns step, to 4 us where not stopped (hand runs of the deck that ``signoff sim`` wrote from commit c4a0e07):

- the deck as signed off stopped at 2.20787 us, and without the lock detector at 3.33287 us
- 0.5 fF of wire on six series-stack nodes of the PFD stopped at 0.211 us
- 0.5 fF of wire on 18 internal PFD nodes ran the whole 4 us
- plain 1 kOhm cable resistors in place of the rppd ran the whole 4 us

The whole 30 us run with the plain cable (commit 20743b7) then stopped at 19.207 us, on a rising clk edge with ref and fdiv steady. At the fast corner with a 0.25 ns step, it stopped at 0.5255 us (and at 0.5338 us with ``reltol = 1e-3 chgtol = 1e-13``) while the VCO's output buffer switched within one step.

We take the cause to be the tolerance, not a node. A chgtol above the charge that a node moves in one edge (about 25 fC on a ring node) takes the charge check out of the step control, so the run crosses every fast edge in steps of the maximum size, and at some edge the Newton iteration failed to converge even as the step collapsed. Which edge fails first depends on the netlist and the corner, so each change above moved the stop.

We returned the lock deck to its rppd cables, since the plain ones cured no stop on their own, and the lock run keeps the configuration's tolerances (record *Lock run tolerances*). A deck's chgtol must stay well below a switched node's charge.
