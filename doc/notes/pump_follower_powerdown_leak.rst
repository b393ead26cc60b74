Follower input pair leaking in power-down
=========================================

When the follower's tails were raised to 10 uA (note *Pump follower out of range at the top of the pump's range*), its NMOS input pair became 32 um wide. The power-down current at the fast corner then rose from 0.3835 to 1.0034 uA (``signoff sim signoff/angleclock.toml powerdown --corner fast -j 1`` on commit 740dce1), inside the specification's 2 uA but with half of the margin gone.

At en low, pmir is held at vdd and the NMOS pair's tail at vss, and out sits near 0 V, so the input device that drains into pmir (xfninp) is off with the whole supply across it. An sg13_lv NMOS at L = 1 um leaks about 20 nA/um there at ff, 1.32 V, 105 C, which is about 0.6 uA for 32 um.

A PMOS device (xfncut) now sits between pmir and that input device, with its gate on enb and its own well at its source, so the leak path has two off devices in series at en low. It must be a PMOS in its own well because it sits near the top of the supply. A first try with an NMOS there, gated by en, lost its drive to body effect: in scratch runs it pushed dummy 32 mV below out at VDD - 0.25 V at the fast corner, against 16 mV without it. The PMOS at 8 um still cost 16 mV at VDD - 0.25 V at ss_cold_bcs, where its gate drive is lowest, and at 16 um the follower's loop gain and offset matched those without the cut at every corner and crossing.

The power-down current at the fast corner is now 0.2752 uA (the same command on commit 63295b0). It is 0.11 uA below the first follower's 0.3835 uA, which fits the cut also stopping the leak of the earlier 8 um input device.

The same path mattered with the filter charged. The pfd_block testbench holds vctrl at 0.6 V through its en-low window, so the input device is on there, and it read a pump current of 54.03 uA at en low on commit 8b6dbcb against 0.0037 uA on commit 63295b0 (``signoff sim signoff/angleclock.toml pfd_block --corner typical -j 1``). The wake-up from a stored control voltage keeps vctrl up through the sleep, so without the cut the pump alone would have broken the 2 uA power-down row in that state.
