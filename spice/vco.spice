.subckt vco vctrl en clk vdd vss

* ENABLE
XMenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives gates only
XMenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CONTROL LEG
XMcs ctop enb vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enable cut, 0.3 um for low leakage, small drop at 40 uA
XRc ctop csrc vss rppd w=0.5u l=8u b=0 $ 4.2 kOhm, light degeneration, so the gain at the slow corner's low overdrive is kept
XMc nbias vctrl csrc vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ long, its own gm sets most of the gain and holds it nearly equal over the corners

* FLOOR REFERENCE
* The floor current is an NMOS Vgs over an rppd. A PMOS floor leg with its gate held low spread
* the floor frequency 2.6x over the corners, this reference spreads it about 1.5x
XRr rtop vss vss rppd w=0.5u l=139u b=0 $ 71 kOhm at 27 C, holds f at VDD - 0.25 V at ff 1.08 V 105 C under 56 MHz over mismatch, floor still above 22 MHz at slow
XM1r d1 rtop vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ its Vgs is the reference, W/L 1 balances Vth against mobility over temperature
XM2r pf d1 rtop vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, since it sits in a power-down leakage path
XM3r d1 pf vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 with the diode
XM4r pf pf vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, for matching and low leakage
* A weak always-on start-up path, in parallel with M2r, so it moves the operating point very little
XMsr pf en rtop vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, a small fraction of the reference
XMpur pf en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold off
XMpdr d1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold off
XMf nbias pf vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 floor current into the mirror

* NMOS MIRROR
XMnd nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1:1 with every starving NMOS
XMnpd nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull to rail

* PMOS MIRROR
* The cut switch sits in the drain, so the mirror's source is on vss like every device it matches
XMncut pbias en pcut vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, wide, its drop only eats drain headroom
XMnm pcut nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as the diode
XMpd pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 1:1 with every starving PMOS
XMppu pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull to rail

* RING
* Starving devices match their diodes, inverters are minimum, and a 19 fF MIM on each node
* sets the delay with a capacitance that varies only 10% over the corners
XMps1 p1 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpi1 n1 n5 p1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMni1 n1 n5 s1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns1 s1 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMps2 p2 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpi2 n2 n1 p2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMni2 n2 n1 s2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns2 s2 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMps3 p3 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpi3 n3 n2 p3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMni3 n3 n2 s3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns3 s3 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMps4 p4 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpi4 n4 n3 p4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMni4 n4 n3 s4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns4 s4 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMps5 p5 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpi5 n5 n4 p5 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMni5 n5 n4 s5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns5 s5 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCm1 n1 vss cap_cmim w=3.6u l=3.6u
XCm2 n2 vss cap_cmim w=3.6u l=3.6u
XCm3 n3 vss cap_cmim w=3.6u l=3.6u
XCm4 n4 vss cap_cmim w=3.6u l=3.6u
XCm5 n5 vss cap_cmim w=3.6u l=3.6u

* RING HOLD
* Alternate rails, so that only stage 1 disagrees and launches the first edge at release
XMh1 n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, the stages are off while held
XMh2 n2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh3 n3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh4 n4 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh5 n5 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFER
* Taken from n4, which is held high, so clk rests low in power-down
XMb1p b1 n4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, to load the ring node little
XMb1n b1 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2p b2 b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of 2.5
XMb2n b2 b1 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMb3p clk b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the clk pin, about 70 fF
XMb3n clk b2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco
