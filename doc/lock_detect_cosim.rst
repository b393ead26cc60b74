Lock detector on the transistor loop
====================================

The lock bench runs the whole circuit on transistors from enable, and the lock detector acts during that run as RTL in Icarus through ngspice's d_cosim (*Design review of the plan*, case R4). As stdcell transistors it would add about 1,500 devices to a run that already takes about 45 CPU minutes a corner.

Bench
-----

``bench/lock_detector.inc`` is included by ``bench/lock.sp`` and ``bench/lock_en_pulse.sp``. ref, fdiv and en reach the detector through ADC bridges at half the supply with 50 ps delays, the detector answers 0.2 ns after an input edge (a flop's clock to output), and lock comes back through a DAC bridge with 50 ps edges, in place of XSPICE's 1 ns defaults. The bridges draw no current, so each input carries the Liberty input capacitance of the flop pins on it: 22.4 fF on ref and on fdiv (eight 2.80 fF clock pins, since the Liberty's fanout limit of 8 buffers the rest) and 23.1 fF on en (four 5.13 fF reset pins and one AND input).

``make`` compiles ``rtl/lock_detect.sv`` with Icarus into ``build/rtl/lock_detect.vvp``, inside the wrapper ``tb/lock_detect_cosim.sv``, and the decks load it from there. Three details of this path had to be set:

- Icarus takes a 1 s timescale by default, which rounds every event from ngspice to time zero, so the compile gives 1 ns/1 ps.
- With an XSPICE code model in the circuit, ngspice cuts the truncation error tolerance trtol from 7 to 1. A 3 us trial run of the lock deck with the detector had not finished after 8.3 CPU minutes at trtol 1, and took 7.5 at trtol 7. The decks set ``xtrtol=7``, the value that the lock run takes without the detector.
- d_cosim passes an input to Icarus only when it changes, so en, low from time zero, never reached the detector's asynchronous resets. The wrapper shows en high for the first picosecond (note *Lock detector unknown in the transistor lock run*).

The post-scripts read lock_assert_us as the first rise of lock after en, and fail when lock never rises, is high already at en, or sits at mid-supply (an unknown output) 1 ns after crossing half the supply.

Results
-------

Each corner ran once with ``signoff sim signoff/angleclock.toml lock --corner CORNER -j 1`` on a copy of the working tree of commit f758906 with the detector, the bench and the wrapper added, with the extracted VCO. Each run took about 45 CPU minutes, as the lock run took without the detector.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_time_us (us)
     - lock_assert_us (us)
     - supply_ua (uA)
     - vctrl_final_v (V)
   * - typical
     - 10.17
     - 16.545
     - 92.93
     - 0.680
   * - slow
     - 10.42
     - 16.545
     - 80.68
     - 0.354
   * - fast
     - 8.795
     - 16.545
     - 114.88
     - 0.911

The lock times are those of the runs without the detector (clean-clone CI of commit 3bb3efd) to the fourth digit. The supply current at typical rose from 92.73 to 92.93 uA, because fdiv now drives the detector's 22.4 fF of pins where it drove one buffer input before. The detector's windows end 4.56, 8.56, 12.56 and 16.56 us after en. At every corner the loop was still slewing in the window that ends at 8.56 us, and every later window was within one edge of 32, so lock asserted at the end of the window that ends at 16.56 us, after the two windows that follow the slew. lock stayed high and at the rail to the end of every run.

Enable pulse
------------

``bench/lock_en_pulse.sp`` is the lock deck with en low from 20 us to 21 us and a 45 us run. It is a bench of the records configuration (``make lock-en-pulse``), outside CI.

It ran once at typical, with ``signoff sim signoff/angleclock.toml lock_en_pulse --corner typical -j 1`` on the same tree (the bench has since moved to the records configuration unchanged), in about 68 CPU minutes:

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - lock asserts after the first rise of en
     - 16.545 us
   * - en falls
     - 20 us
   * - lock clears after en falls
     - 0.30 ns
   * - en rises again
     - 21 us
   * - loop within 0.5% for good after en rises
     - 10.145 us
   * - lock asserts again after en rises
     - 16.52 us

en low discharges the filter, so the loop starts its acquisition again from a discharged filter, and relocks in about the time of the first lock. lock clears as soon as en reaches the detector and returns at the end of the second good window after the new slew.
