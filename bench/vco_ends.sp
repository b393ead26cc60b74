ANGLECLOCK VCO at both ends of the control range, control at 0 V then VDD - 0.25 V
.include ../spice/vco.spice
.include ../spice/divider.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* ENABLE AND CONTROL
* 0 V for 0.5 us, then VDD - 0.25 V for 0.7 us, with the loads of the vco_tune bench
ven_source en_source 0 pwl(0 0 10n 0 10.1n {vdd})
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vtune tune 0 pwl(0 0 0.5u 0 0.502u {vdd-0.25} 1.2u {vdd-0.25})
xtune_source tune vctrl 0 rppd w=1u l=3.8u b=0
xtune_wire vctrl 0 cparasitic c=20f

xdut vctrl en clk vdd 0 vco

* LOADS
xclk_load clk_load clk vdd_bench 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=50f
xdivider clk en fdiv vdd 0 divider
xfdiv_wire fdiv 0 cparasitic c=10f

.tran 100p 1.2u 0 0.1n
.save v(clk) v(vctrl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let run_end = time[length(time)-1]
print run_end > vco_ends.end
wrdata vco_ends.wrdata v(clk) v(vctrl)
.endc
.end
