* Loop filter reader, known answer: C1 = 2 x 151.6 fF, C2 = 152 fF, R1 = 5218.125 + 10665.44 ohm
.subckt loop_filter vctrl en vdd vss
XR1_1 vctrl r1a vss rppd w=0.5u l=10u b=0
XR1_2 r1a mid vss rppd w=0.5u
+ l=10e-6 b=1
XC1_1 mid vss cap_cmim w=10u l=10u
xc1_2 vss mid cap_cmim w = 10u l = 10u ; plates swapped
xc2_1 vctrl vss cap_cmim w=20u l=5u
xmsw1 mid en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends loop_filter
