Period jitter estimate
======================

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the specification's period jitter row (a stretch row, 30 ps rms) is met by an estimate from ``.noise``. The estimate follows the slope method: a noise voltage on a node moves that node's crossing by the voltage over the node's slope there.

Method
------

``bench/jitter.py`` finds the corner's lock voltage with the search of the relock bench (``angleclock.vlock``) and holds vctrl there through the bench's 1 kOhm rppd source and the loop filter. It then makes three runs of the extracted VCO with its divider and clk loads:

- an operating point of the closed ring, where every stage sits at one switching point, since five equal inverting stages have no other DC solution;
- a 0.6 us transient from a running pattern, from which the rising and falling slope of every ring node at that switching point and the clock frequency are read;
- one ``.noise`` run for each ring node at that operating point, with the other four ring nodes held at AC ground by 1 F capacitors, which leave the operating point alone. With only the stage's input held, the four stages after it closed a loop through the shared bias lines at their full gain and peaked the noise near 100 MHz.

Each node's noise density is integrated from a tenth of the clock frequency to 100 GHz. Noise slower than ten periods moves neighbouring edges together and is left out of period jitter. Each node gives one rising and one falling edge a period, each moved by its noise voltage over its slope, and the ten edges are taken as independent, so the period jitter is the root sum of squares of the ten edge displacements (``angleclock.jitter``, with tests).

The estimate leaves out correlation between edges and the cyclostationary character of the noise, which a periodic analysis would take in. The figure is therefore an estimate, and the datasheet and README call it one.

rppd noise in .noise
--------------------

The bench first checks that the kit's rppd resistor makes noise in ``.noise``: a 1 um by 10 um rppd into a cap_cmim, with its resistance taken from its own DC current, gives 0.9999 of 4kTR at 1 MHz at every corner. ``.noise`` runs with the sparse solver, since ngspice refuses it under KLU. The bench fails when the ratio leaves 0.5 to 2, so the bias and floor legs' resistor noise cannot silently drop out of the estimate.

Results
-------

Each corner ran once with ``signoff sim signoff/angleclock.toml jitter --corner CORNER -j 1`` on the working tree of commit f758906 with the model, the lock detector and this bench added, with the extracted VCO.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_lock (V)
     - Switching point (V)
     - Node noise, rms (mV)
     - Slope rise / fall (V/ns)
     - Edge jitter (ps)
     - Period jitter (ps)
   * - typical
     - 0.680
     - 0.624
     - 2.039
     - 0.434 / 0.380
     - 4.98
     - 15.74
   * - slow
     - 0.354
     - 0.549
     - 1.208
     - 0.465 / 0.442
     - 2.66
     - 8.40
   * - fast
     - 0.911
     - 0.765
     - 4.091
     - 0.433 / 0.435
     - 9.59
     - 30.33

The stretch row is met at typical and slow and missed at the fast corner by 1%. At 105 C and with the fast corner's higher currents the ring nodes carry twice the noise of typical, while the slopes stay the same. A stretch row gates nothing, and the miss is listed in ``signoff/pending``.

An earlier form of the bench held the stage's input with an ideal source. It gave 9.5 ps at typical and 12.8 ps at fast, and its operating point failed at the slow corner. Those figures had the bias-line loop described above and are not used.
