.subckt pfd ref fb en up dn vdd vss
* Each flip-flop has D at vdd. The arm node goes high while its clock is low and reset is off,
* and the state node falls on the next rising clock edge. Weak keepers make both nodes static.

* REF FLIP-FLOP
xrpa rarm1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ arm pull-up, 2 in series
xrpb rarm rst rarm1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ arm pull-up, 2 in series
xrna rarm rst vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ arm reset
xrin rarmb rarm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xrip rarmb rarm vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xrkn rarm rarmb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, about 1/8 of the drivers
xrkp rarm rarmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, about 1/8 of the drivers
xrnc rstate rarm rstate1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ edge pull-down, 2 in series
xrnd rstate1 ref vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ edge pull-down, 2 in series
xrpe rstate rarm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clears the state once the arm node is reset
xrsn upi rstate vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ state sense, drives keeper and reset gate
xrsp upi rstate vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ state sense, drives keeper and reset gate
xrkn2 rstate upi vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xrkp2 rstate upi vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* FB FLIP-FLOP
xfpa farm1 fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ arm pull-up, 2 in series
xfpb farm rst farm1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ arm pull-up, 2 in series
xfna farm rst vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ arm reset
xfin farmb farm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xfip farmb farm vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xfkn farm farmb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, about 1/8 of the drivers
xfkp farm farmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, about 1/8 of the drivers
xfnc fstate farm fstate1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ edge pull-down, 2 in series
xfnd fstate1 fb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ edge pull-down, 2 in series
xfpe fstate farm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clears the state once the arm node is reset
xfsn dni fstate vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ state sense, drives keeper and reset gate
xfsp dni fstate vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ state sense, drives keeper and reset gate
xfkn2 fstate dni vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xfkp2 fstate dni vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* RESET: NAND, DELAY, NAND WITH EN
xan1 both upi ra vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NAND of both states
xan2 ra dni vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NAND of both states
xap1 both upi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND of both states
xap2 both dni vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND of both states
xd1n delay1 both vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L sets the reset delay
xd1p delay1 both vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L sets the reset delay
xd2n delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L sets the reset delay
xd2p delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L sets the reset delay
xen1 rst delay2 rb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset NAND, drives four gates
xen2 rb en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset NAND, drives four gates
xep1 rst delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset NAND, drives four gates
xep2 rst en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset NAND, drives four gates

* OUTPUTS
xoun up rstate vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ up is active high for the NMOS discharge switch, idle low at en low
xoup up rstate vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives the 1 um discharge switch and its wire
xodn dn dni vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ dn is active low for the PMOS charge switch, idle high at en low
xodp dn dni vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives the 1.5 um charge switch and its wire
xwup up vss cparasitic c=3f $ about 30 um to the pump
xwdn dn vss cparasitic c=3f $ about 30 um to the pump
.ends pfd
