* Loop filter reader, broken on purpose: R1 is absent
.subckt loop_filter vctrl en vdd vss
xc1_1 vctrl vss cap_cmim w=10u l=10u
xc2_1 vctrl vss cap_cmim w=10u l=10u
.ends loop_filter
