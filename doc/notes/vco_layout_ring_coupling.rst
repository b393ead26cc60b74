Ring nodes of the drawn VCO carried 16 to 25 fF of wire
=======================================================

The first full drawing of the VCO placed the five stages in order and gave every ring node its own Metal2 track across the whole row, so that the wire closing the ring had the length of the others. The hold devices and the buffer sat beside the row, so all five tracks ran on to reach them. Magic's extraction gave 15.7 to 24.6 fF of wire on each ring node, of which about 9 fF was coupling to each neighbouring track. Those neighbours are the nodes one stage away, which switch in the opposite direction, so the coupling counts about twice. Against the 19 fF MIM capacitor on each node that would have slowed the ring by far more than the 10 to 25% that the plan allows for.

We changed four things:

- The stages are placed in the order 2, 1, 3, 5, 4, so that no node runs more than two stage pitches. Every ring track is as long as the longest of these wires, and only n4 runs on to the buffer.
- Ring tracks lie 0.9 um apart, and the nodes are ordered n1, n3, n5, n2, n4 from the bottom, so that no two nodes one stage apart are neighbours.
- Each stage cell has an empty slot for an NMOS and for a PMOS hold device, with a stub from the node to each. The row fills the slot of the right kind in the stage that drives the node.
- The inverter's input reaches both gates through its own Metal3 leg, away from the output, so no input poly runs beside the output through the tracks.

The extracted wire on n1, n2, n3 and n5 then fell to 5.5 to 5.9 fF, of which 1.5 to 2.3 fF is coupling to other ring nodes, and n4 carries 8.5 fF with its buffer tap (``signoff extract``, summed over the ``Cw`` lines of the extracted netlist).
