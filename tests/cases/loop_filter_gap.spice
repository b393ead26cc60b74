* Loop filter reader, broken on purpose: xc1_2 is missing
.subckt loop_filter vctrl en vdd vss
xr1_1 vctrl mid vss rppd w=1u l=8u b=0
xc1_1 mid vss cap_cmim w=10u l=10u
xc1_3 mid vss cap_cmim w=10u l=10u
xc2_1 vctrl vss cap_cmim w=10u l=10u
.ends loop_filter
