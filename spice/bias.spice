.subckt bias en nbias vdd vss

* ENABLE INVERTER
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum drive, only gates on enb
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts its off current in normal operation

* REFERENCE LEG
* The PMOS gate sits at vss while enabled, so the leg carries (VDD - Vsg)/R. That current rises
* at the fast corner and falls at the slow one, which holds the loop gain over the corners.
xr1 vdd src vss rppd w=0.5u l=290u b=0 $ 580 sq, 151 kOhm sets 5 uA at typical
xp1 src enb nbias src sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for a low Vsg, own well at its source to avoid body effect, off at en low

* SELF-CASCODED DIODE
* The pump copies this pair device for device, so its mirror devices sit at the same drain
* voltage (about 0.1 V) as this reference and the 3x copy needs no separate cascode bias.
xn1 mid nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS mirror unit, long L for matching
xn2 nbias nbias mid vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ 16x the unit's W/L puts about 0.1 V on it

* POWER-DOWN
xpd nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds nbias at vss while en is low, short L leaks little at en high

xw1 nbias vss cparasitic c=10f $ route to the pump, about 100 um
.ends bias
