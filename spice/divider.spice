.subckt divider clk en out vdd vss

* ENABLE
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum drive, header and clamp gates
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts its off current in normal operation
xhead vgated enb vdd vdd sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ L 0.3 for about 7 nA off current at the fast corner, wide for a small drop
xdecap vgated vss cap_cmim w=20u l=20u $ 0.6 pF holds the gated rail through clock edges
xrail vgated enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the gated rail at vss in power-down, since a floating rail leaves the operating point ill-defined when cold

* Each stage is a TSPC flip-flop with its inverted output fed back to D, so it toggles on
* every rising edge of its clock. At 105 C the NMOS threshold falls to about 0.1 V, and a floating
* low node lifted that far by PMOS leakage corrupts the next stage, so each output has a weak
* keeper and the first-latch PMOS use L 0.3.

* STAGE 1
xs1p1 s1a q1 vgated vgated sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 0.3 cuts the leak that lifts the low first node while the clock is high
xs1p2 s1x clk s1a vgated sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 0.3 cuts the leak that lifts the low first node while the clock is high
xs1n1 s1x q1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak side of the first latch, minimum
xs1p3 s1y clk vgated vgated sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xs1n2 s1y s1x s1b vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ sized for 400 MHz at the slow corner
xs1n3 s1b clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ sized for 400 MHz at the slow corner
xs1p4 q1 s1y vgated vgated sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the next stage's clock
xs1n4 q1 s1y s1c vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives the next stage's clock
xs1n5 s1c clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives the next stage's clock
xs1kn s1k q1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xs1kp s1k q1 vgated vgated sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xs1fn q1 s1k vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the output through long clock-low phases
xs1fp q1 s1k vgated vgated sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the output through long clock-low phases

* STAGE 2
xs2p1 s2a q2 vgated vgated sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts the leak that lifts the low first node while the clock is high
xs2p2 s2x q1 s2a vgated sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts the leak that lifts the low first node while the clock is high
xs2n1 s2x q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak side of the first latch, minimum
xs2p3 s2y q1 vgated vgated sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge
xs2n2 s2y s2x s2b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, runs at a half or less
xs2n3 s2b q1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, runs at a half or less
xs2p4 q2 s2y vgated vgated sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next stage's clock
xs2n4 q2 s2y s2c vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next stage's clock
xs2n5 s2c q1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next stage's clock
xs2kn s2k q2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xs2kp s2k q2 vgated vgated sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xs2fn q2 s2k vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the output through long clock-low phases
xs2fp q2 s2k vgated vgated sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the output through long clock-low phases

* STAGE 3
xs3p1 s3a q3 vgated vgated sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts the leak that lifts the low first node while the clock is high
xs3p2 s3x q2 s3a vgated sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts the leak that lifts the low first node while the clock is high
xs3n1 s3x q3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak side of the first latch, minimum
xs3p3 s3y q2 vgated vgated sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge
xs3n2 s3y s3x s3b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, runs at a half or less
xs3n3 s3b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, runs at a half or less
xs3p4 q3 s3y vgated vgated sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next stage's clock
xs3n4 q3 s3y s3c vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next stage's clock
xs3n5 s3c q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next stage's clock
xs3kn s3k q3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xs3kp s3k q3 vgated vgated sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper sense, minimum
xs3fn q3 s3k vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the output through long clock-low phases
xs3fp q3 s3k vgated vgated sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the output through long clock-low phases

* OUTPUT
xoutn out q3 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives the PFD input and 100 um of wire
xoutp out q3 vgated vgated sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives the PFD input and 100 um of wire
xclamp out enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds out low while the rail is gated
xwire out vss cparasitic c=10f $ route to the PFD
.ends divider
