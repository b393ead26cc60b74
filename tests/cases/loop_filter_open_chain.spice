* Loop filter reader, broken on purpose: the two R1 segments share no node
.subckt loop_filter vctrl en vdd vss
xr1_1 vctrl r1a vss rppd w=1u l=8u b=0
xr1_2 r1b mid vss rppd w=1u l=8u b=0
xc1_1 mid vss cap_cmim w=10u l=10u
xc2_1 vctrl vss cap_cmim w=10u l=10u
.ends loop_filter
