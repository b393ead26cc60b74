Loop filter sized on a chord of the VCO table
=============================================

The filter was sized by the Holladay procedure at 152.9 MHz/V, the figure kvco_mhz_per_v of ``vco_tune`` at typical. That bench reads the chord between the two control steps, VDD/11 (109 mV) apart, that bracket 64 MHz. The model's block runs took their Kvco from the same chord of their own table, so the linearized loop agreed with the sizing and the error stayed hidden (*Design review*, case E6).

The ring's f(vctrl) bends towards its floor above the lock point, so the chord across the lock point is flatter than the curve at lock. Five VCO points 10 mV apart around the typical lock point, with the divider and clk load, gave 169.14 MHz/V at 0.680 V, 10.6% above the chord. With that slope the loop with the old filter ran at fn 263.8 kHz and damping 0.746 in place of 250 kHz and 0.707 (``signoff sim signoff/angleclock.toml model --corner typical`` on commit 504e64b with the old filter in the working tree). The model's VCO followed the chord as well, so it also ran about 10% under the circuit's loop gain near lock.

Fix:

- The model's block runs add a short VCO run of five points 10 mV apart around the chord's lock estimate. A parabola through them gives V_lock and the slope there, which is the least-squares slope over 20 mV either side of the lock point. These points replace the table's own inside their span, so the model's VCO carries the same slope.
- The linearized loop of the model bench takes that slope at each corner's own lock point and prints fn_khz and damping beside the margins.
- ``sizing/loop.py`` holds the typical figure (169.14 MHz/V), and the filter was resized from it: R1 7.00 kOhm, C1 128.5 pF and C2 12.85 pF. ``tests/test_loop_filter.py`` holds the netlist within 1% of the Holladay values for that figure.

The model bench at typical on the resized filter (commit 70e4823) prints fn_khz = 250.84 and damping = 0.7094, within 0.4% of the design point. The small excess is the pump's 15.10 uA against the 15 uA of the sizing.

The resize lowers R1^2 C1 by the ratio of the chord to the slope (0.904), so the loop gain at every other corner falls by as much. The slow corner's q is 0.855 of typical, at the bottom of the budget's band, and the continuous-time margin at the ss_hot_bcs crossing fell from 46.41 to 45.26 deg (``signoff sim crossings/angleclock.toml model --corner ss_hot_bcs`` on commit 70e4823). The relock at the slow corner settles in 3.33 us against 3.08 us before.

Resized after the floor resistor was lengthened
-----------------------------------------------

The floor resistor went from 126 to 136 um (*Design review*, case E5), and the same five-point fit then gave 184.50 MHz/V at 0.6656 V at typical, 9% above 169.14 (``signoff sim signoff/angleclock.toml model --corner typical`` on the merged tree of commit e6cb4d9), and fn 262.0 kHz with damping 0.741. ``sizing/loop.py`` now holds 184.50 MHz/V and the filter was resized from it with ``python3 sizing/size.py``: R1 6.42 kOhm (3 rppd, l=8.060u), C1 140.2 pF and C2 14.02 pF (30 and 3 cap_cmim cells of 55.765 um). The model bench on that filter gives fn_khz = 250.83 and damping = 0.7095 at typical. At slow the loop runs at 191.3 kHz and damping 0.648, and the model's lock time is 12.64 us against the 12 us stretch row, which it met with the earlier filter (11.82 us). That row gates nothing, and the miss is listed in ``signoff/pending``.

The floor resistor then went to 139 um (note *VCO reach at VDD - 0.25 V too close to 56 MHz at ff, 1.08 V, 105 C*), and the fit gave 187.60 MHz/V at 0.6587 V at typical. ``sizing/loop.py`` holds that figure, and the filter from ``python3 sizing/size.py`` is R1 6.31 kOhm (3 rppd, l=7.920u), C1 142.6 pF and C2 14.26 pF (30 and 3 cap_cmim cells of 56.230 um). The model bench on it gives fn_khz 250.83 and damping 0.7093 at typical, 190.0 kHz and 0.6431 at slow, 317.1 kHz and 0.7385 at fast, and lock_time_us 11.04, 12.70 and 9.76 (typical on a scratch copy of the files of commit 065f61e, slow and fast on that commit). The slow corner still misses the 12 us stretch row, as listed in ``signoff/pending``.
