ANGLECLOCK power-down supply current
.include ../spice/angleclock.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE AND ENABLE
* ref keeps running after disable, as the bench reference would. en is high for 0.6 us, which
* is five times the ring's slowest start delay, so every block is biased and the ring runs when
* it falls.
vref_source ref_source 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_1
ven_source en_source 0 pwl(0 0 100n 0 100.1n {vdd} 0.7u {vdd} 0.7001u 0)
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1

xdut ref en clk fdiv vdd 0 angleclock

* LOADS
xclk_load clk_load clk vdd_bench 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=50f
xfdiv_load fdiv_load fdiv vdd_bench 0 sg13g2_buf_1
xfdiv_wire fdiv 0 cparasitic c=10f

* No TMAX, so the step is capped at TSTEP while the ring runs. The cap is lifted 0.5 us after en
* falls, because the disabled circuit needs no 0.25 ns steps.
.tran 0.25n 20.7u
.save v(en) v(clk) i(vsup)

.control
set wr_singlescale
set wr_vecnames
stop when time > 1.2u
run
delete all
set nostepsizelimit
resume
let run_end = time[length(time)-1]
print run_end > powerdown.end
let supply_charge = -integ(i(vsup))
linearize v(en) v(clk) supply_charge
wrdata powerdown.wrdata v(en) v(clk) supply_charge
.endc
.end
