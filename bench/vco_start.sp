ANGLECLOCK VCO start-up from enable, control at either rail
.include ../spice/vco.spice
.include ../spice/divider.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* ENABLE
ven_source en_source 0 pwl(0 0 20n 0 20.1n {vdd})
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1

* CONTROL AT 0 V (DISCHARGED FILTER)
vlow low_source 0 0
xlow_source low_source vctrl_low 0 rppd w=1u l=3.8u b=0
xlow_wire vctrl_low 0 cparasitic c=20f
xlow vctrl_low en clk_low vdd 0 vco
xlow_load low_load clk_low vdd_bench 0 sg13g2_buf_8
xlow_clk_wire clk_low 0 cparasitic c=50f
xlow_divider clk_low en fdiv_low vdd 0 divider
xlow_fdiv_wire fdiv_low 0 cparasitic c=10f

* CONTROL AT THE SUPPLY
vhigh high_source 0 {vdd}
xhigh_source high_source vctrl_high 0 rppd w=1u l=3.8u b=0
xhigh_wire vctrl_high 0 cparasitic c=20f
xhigh vctrl_high en clk_high vdd 0 vco
xhigh_load high_load clk_high vdd_bench 0 sg13g2_buf_8
xhigh_clk_wire clk_high 0 cparasitic c=50f
xhigh_divider clk_high en fdiv_high vdd 0 divider
xhigh_fdiv_wire fdiv_high 0 cparasitic c=10f

.tran 100p 0.5u 0 0.25n
.save v(en) v(clk_low) v(clk_high)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let run_end = time[length(time)-1]
print run_end > vco_start.end
wrdata vco_start.wrdata v(en) v(clk_low) v(clk_high)
.endc
.end
