ANGLECLOCK VCO alone, tuning curve with kit-cell loads, control stepped from 0 V to the supply
.include ../spice/vco.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* ENABLE AND CONTROL
* Twelve steps from 0 V to the supply in VDD/11, then VDD - 0.25 V and 0.2 V, each 0.5 us long
ven_source en_source 0 pwl(0 0 10n 0 10.1n {vdd})
xen_wire en_source en 0 rppd w=1u l=3.8u b=0
vtune tune 0 pwl(
+ 0 0
+ 0.5u 0 0.502u {vdd*1/11}
+ 1.0u {vdd*1/11} 1.002u {vdd*2/11}
+ 1.5u {vdd*2/11} 1.502u {vdd*3/11}
+ 2.0u {vdd*3/11} 2.002u {vdd*4/11}
+ 2.5u {vdd*4/11} 2.502u {vdd*5/11}
+ 3.0u {vdd*5/11} 3.002u {vdd*6/11}
+ 3.5u {vdd*6/11} 3.502u {vdd*7/11}
+ 4.0u {vdd*7/11} 4.002u {vdd*8/11}
+ 4.5u {vdd*8/11} 4.502u {vdd*9/11}
+ 5.0u {vdd*9/11} 5.002u {vdd*10/11}
+ 5.5u {vdd*10/11} 5.502u {vdd}
+ 6.0u {vdd} 6.002u {vdd-0.25}
+ 6.5u {vdd-0.25} 6.502u 0.2
+ 7.0u 0.2)
* 1 kOhm source impedance and the wire from the loop filter
xtune_source tune vctrl 0 rppd w=1u l=3.8u b=0
xtune_wire vctrl 0 cparasitic c=20f

xdut vctrl en clk vdd 0 vco

* LOADS
* clk pin: a buf_8 input and 50 fF of routing
xclk_load clk_load clk vdd_bench 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=50f
* The divider's input stands in as a toggling flip-flop's clock pin, of similar gate area
xdivider_input fdiv fdiv_n clk fdiv_n en vdd_bench 0 sg13g2_dfrbp_1
xfdiv_wire fdiv 0 cparasitic c=10f

* A 0.25 ns maximum step stopped the fast-corner run on 'timestep too small'
.tran 100p 7u 0 0.1n
.save v(clk) v(vctrl) i(vsup)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let run_end = time[length(time)-1]
print run_end > vco_tune.end
let supply_charge = -integ(i(vsup))
wrdata vco_tune.wrdata v(clk) v(vctrl) supply_charge
.endc
.end
