Period jitter estimate
======================

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the specification's period jitter row (a stretch row, 30 ps rms) is met by an estimate from ``.noise``. Each ring node's edge is moved by the noise charge that the node gathers while it switches, which is about one stage delay. We take that as the change of the node's noise voltage over one stage delay, divided by the node's slope at its crossing. The noise of the shared bias lines moves every edge of a period together, so its share is added coherently over the ten edges.

Method
------

``bench/jitter.py`` finds the corner's lock voltage with the search of the relock bench (``angleclock.vlock``) and holds vctrl there through the bench's 1 kOhm rppd source and the loop filter. It then makes these runs of the extracted VCO with its divider and clk loads:

- an operating point of the closed ring, where every stage sits at one switching point, since five equal inverting stages have no other DC solution;
- a 0.6 us transient from a running pattern, from which the rising and falling slope of every ring node at that switching point and the clock frequency are read;
- one ``.noise`` run for each ring node at that operating point, with the other four ring nodes held at AC ground by 1 F capacitors, which leave the operating point alone. With only the stage's input held, the four stages after it closed a loop through the shared bias lines at their full gain and peaked the noise near 100 MHz;
- the same five ``.noise`` runs with the two bias lines (nbias and pbias) held as well, which leaves each stage's own noise.

The change of a noise voltage over a window tau weights its power density by 4 sin^2(pi f tau) (``angleclock.jitter.window_rms``). On a node that behaves as a capacitor over the window, this is the noise current's charge over tau divided by the capacitance, so noise much slower than the window drops out, and neither the node's own bandwidth nor a lower integration limit sets the figure. The window is one stage delay, a tenth of the clock period (1.56 ns). At a tenth of the clock frequency the weight is already 0.004.

The shared share of each node is the power difference between the two runs. Each edge's own share and shared share are divided by the node's slope. The own shares are independent from edge to edge and add in power. The shared shares add as amplitudes over the ten edges (``angleclock.jitter.coherent_period_jitter``), as if fully correlated. The bench prints this sum as ``period_jitter_ps``.

The earlier slope method is kept beside it as a cross-check: each node's noise density is integrated from a lower limit to 100 GHz, and the ten edge displacements are taken as independent (``angleclock.jitter.band_rms`` and ``period_jitter``). The bench prints it with the lower limit at a tenth of the clock frequency (``slope_jitter_ps``, the bench's figure until this record), at a fifth and at a twentieth.

The estimate leaves out the cyclostationary character of the noise, which a periodic analysis would take in. The stage is held at its switching point, where both halves of the stage conduct, while a real edge is driven by one half. The figure is therefore an estimate, and the datasheet and README call it one.

rppd noise in .noise
--------------------

The bench first checks that the kit's rppd resistor makes noise in ``.noise``: a 1 um by 10 um rppd into a cap_cmim, with its resistance taken from its own DC current, gives 0.9999 of 4kTR at 1 MHz at every corner. ``.noise`` runs with the sparse solver, since ngspice refuses it under KLU. The bench fails when the ratio leaves 0.5 to 2, so the bias and floor legs' resistor noise cannot silently drop out of the estimate.

Results
-------

Each corner ran once with ``signoff sim signoff/angleclock.toml jitter --corner CORNER -j 1 --out build/sim_jitter_CORNER``, with the extracted VCO, on the working tree of branch guard at commit bcd52d7 with the bench and ``angleclock.jitter`` as in commit 14e0e8f except one line: that tree still printed the slope method's figure under ``period_jitter_ps`` and the new figure only under ``delay_jitter_coherent_ps``. The runs took 6.8, 5.6 and 7.4 CPU minutes at typical, slow and fast (user time from ``/usr/bin/time``).

The fast corner was run again with ``--out build/sim_jitter_fast_rerun`` on branch guard between commits ce15c92 and 376610d, which differ only in the relock record and carry the bench of commit 14e0e8f. It printed ``period_jitter_ps = 29.5408`` and every other figure the same to the last digit, in 6.2 CPU minutes. signoff's table reads that figure as the period_jitter stretch row met at fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - V_lock (V)
     - 0.680
     - 0.354
     - 0.911
   * - Slope rise / fall (V/ns)
     - 0.434 / 0.380
     - 0.465 / 0.442
     - 0.433 / 0.435
   * - Slope method from f/5 (ps)
     - 13.72
     - 6.38
     - 25.23
   * - Slope method from f/10 (ps)
     - 15.74
     - 8.40
     - 30.33
   * - Slope method from f/20 (ps)
     - 17.18
     - 10.21
     - 33.81
   * - Noise over a stage delay, own (mV rms)
     - 1.330
     - 0.582
     - 1.997
   * - Noise over a stage delay, shared (mV rms)
     - 0.239
     - 0.015
     - 1.099
   * - Stage delay, every share independent (ps)
     - 10.46
     - 4.06
     - 16.77
   * - Stage delay, shared share coherent, ``period_jitter_ps`` (ps)
     - 11.87
     - 4.07
     - 29.54

The slope method reproduces the earlier figures (15.74, 8.40 and 30.33 ps) to the last digit.

What the cross-check shows
--------------------------

- The slope method depends on its lower limit. From f/5 to f/20 it moves by -13% to +9% at typical, -24% to +22% at slow and -17% to +11% at fast, because each node's noise bandwidth lies near that limit (about 5, 18 and 10 MHz on n1 at slow, typical and fast, read by hand from the stored spectra). The stage-delay estimate does not depend on it.
- The spread between the corners does not come from the lower limit. The stage-delay estimate spreads about as widely (4.07 to 29.54 ps). The high-frequency asymptote of each node's density, S_v (2 pi f)^2, is the noise current density over C^2 and does not depend on the node's output resistance. At 1 GHz on n1 it is 469, 2873 and 6208 V^2/s^2 per Hz at slow, typical and fast, 13 times as high at fast as at slow. The MIM capacitance explains at most 1.5 times of that (1.1 at wcs, 0.9 at bcs), so the stage's noise current at its switching point differs about 9 times between those corners, not the 1.6 times that equal slopes alone would give. These densities were read by hand from the bench's stored spectra (``noise_n1.wrdata``) and are not printed by the bench.
- In the estimate the shared bias noise matters only at the fast corner. There its rms is about half of the node's noise over a stage delay, and adding it coherently raises the estimate from 16.77 to 29.54 ps.
- The estimate takes the bias noise as a voltage on each ring node over one stage delay, while in the running ring the starving current's noise moves the delay of every stage and acts as frequency noise, so the estimate finds almost none of the shared bias noise at typical and slow and can therefore understate the period jitter there.

The 30 ps stretch row
---------------------

At typical and slow every form of the estimate meets the stretch row, by 42% or more (at most 17.18 ps). At the fast corner the bench's figure is 29.54 ps, 1.5% under the row, with the shared share taken as fully coherent. With the shared share independent the figure is 16.77 ps, and the slope method gives 25.23 to 33.81 ps over its lower limit. That 1.5% is far smaller than the spread between these forms, so at the fast corner the estimate shows neither that the stretch row is met nor that it is missed. A stretch row gates nothing, and the fast corner stays listed in ``signoff/pending``.

An earlier form of the bench held the stage's input with an ideal source. It gave 9.5 ps at typical and 12.8 ps at fast, and its operating point failed at the slow corner. Those figures had the bias-line loop described above and are not used.
