.subckt loop_filter vctrl en vdd vss
* SIZING
* Holladay procedure at |Kvco| = 187.6 MHz/V, the slope fitted over +-20 mV at the typical lock point (model bench),
* Icp = 15 uA, N = 8, fn = 250 kHz, damping 0.707, C2 = C1/10. R1 = xr1_1 ... xr1_3 = 6.31 kOhm,
* C1 = xc1_1 ... xc1_30 = 142.6 pF, C2 = xc2_1 ... xc2_3 = 14.26 pF, all at typical. C1 and C2 share one 4.75 pF
* cell, under the kit's 8 pF limit.

* ENABLE INVERTER
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum drive, two switch gates
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts its off current in normal operation

* R1
xr1_1 vctrl rmid1 vss rppd w=1u l=7.920u b=0 $ 2.10 kOhm, a third of R1
xr1_2 rmid1 rmid2 vss rppd w=1u l=7.920u b=0 $ 2.10 kOhm, a third of R1
xr1_3 rmid2 zero vss rppd w=1u l=7.920u b=0 $ 2.10 kOhm, a third of R1

* C1
xc1_1 zero vss cap_cmim w=56.230u l=56.230u $ 4.75 pF, a thirtieth of C1
xc1_2 zero vss cap_cmim w=56.230u l=56.230u
xc1_3 zero vss cap_cmim w=56.230u l=56.230u
xc1_4 zero vss cap_cmim w=56.230u l=56.230u
xc1_5 zero vss cap_cmim w=56.230u l=56.230u
xc1_6 zero vss cap_cmim w=56.230u l=56.230u
xc1_7 zero vss cap_cmim w=56.230u l=56.230u
xc1_8 zero vss cap_cmim w=56.230u l=56.230u
xc1_9 zero vss cap_cmim w=56.230u l=56.230u
xc1_10 zero vss cap_cmim w=56.230u l=56.230u
xc1_11 zero vss cap_cmim w=56.230u l=56.230u
xc1_12 zero vss cap_cmim w=56.230u l=56.230u
xc1_13 zero vss cap_cmim w=56.230u l=56.230u
xc1_14 zero vss cap_cmim w=56.230u l=56.230u
xc1_15 zero vss cap_cmim w=56.230u l=56.230u
xc1_16 zero vss cap_cmim w=56.230u l=56.230u
xc1_17 zero vss cap_cmim w=56.230u l=56.230u
xc1_18 zero vss cap_cmim w=56.230u l=56.230u
xc1_19 zero vss cap_cmim w=56.230u l=56.230u
xc1_20 zero vss cap_cmim w=56.230u l=56.230u
xc1_21 zero vss cap_cmim w=56.230u l=56.230u
xc1_22 zero vss cap_cmim w=56.230u l=56.230u
xc1_23 zero vss cap_cmim w=56.230u l=56.230u
xc1_24 zero vss cap_cmim w=56.230u l=56.230u
xc1_25 zero vss cap_cmim w=56.230u l=56.230u
xc1_26 zero vss cap_cmim w=56.230u l=56.230u
xc1_27 zero vss cap_cmim w=56.230u l=56.230u
xc1_28 zero vss cap_cmim w=56.230u l=56.230u
xc1_29 zero vss cap_cmim w=56.230u l=56.230u
xc1_30 zero vss cap_cmim w=56.230u l=56.230u

* C2
xc2_1 vctrl vss cap_cmim w=56.230u l=56.230u $ the C1 cell, a third of C2
xc2_2 vctrl vss cap_cmim w=56.230u l=56.230u
xc2_3 vctrl vss cap_cmim w=56.230u l=56.230u

* DISCHARGE SWITCHES
* Both capacitors are shorted while en is low, so that acquisition starts from vctrl = 0.
xsw1 zero enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short L leaks 2 nA at the fast corner, clears C1 in about 0.5 us
xsw2 vctrl enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short L leaks 2 nA at the fast corner

xwire vctrl vss cparasitic c=20f $ control net to the pump and the VCO
.ends loop_filter
