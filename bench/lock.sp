ANGLECLOCK lock from enable, whole circuit on transistors
.include ../spice/angleclock.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE AND ENABLE
* Each generator reaches its kit buffer through 1 kOhm and 50 fF of cable. Driven straight from
* the ideal source, the slow-corner run stopped on 'timestep too small' in the reference buffer.
vref_source ref_generator 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
xref_cable ref_generator ref_source 0 rppd w=1u l=3.5u b=0
xref_cable_load ref_source 0 cparasitic c=50f
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_1
ven_source en_generator 0 pwl(0 0 100n 0 100.1n {vdd})
xen_cable en_generator en_source 0 rppd w=1u l=3.5u b=0
xen_cable_load en_source 0 cparasitic c=50f
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1

xdut ref en clk fdiv vdd 0 angleclock

* LOADS
* clk pin: a buf_8 input and 50 fF of routing
xclk_load clk_load clk vdd_bench 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=50f
xfdiv_wire fdiv 0 cparasitic c=10f

* LOCK DETECTOR
* The RTL runs in Icarus through d_cosim. The bridges draw no current, so each input carries the
* Liberty input capacitance of the sg13g2_stdcell flop pins on it (typical library)
.include lock_detector.inc

* A 0.25 ns maximum step stopped the fast-corner run on 'timestep too small' at 6.8 us
.tran 50p 30.1u 0 0.1n
.save v(clk) v(xdut.vctrl) v(ref) v(fdiv) v(en) v(lock) i(vsup)

.control
* d_cosim would cut trtol to 1 for the whole circuit; 7 is the default that the run takes without it
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let run_end = time[length(time)-1]
print run_end > lock.end
* Integrate before resampling, so the current's narrow spikes are not lost
let supply_charge = -integ(i(vsup))
linearize v(clk) v(xdut.vctrl) v(ref) v(fdiv) v(en) v(lock) supply_charge
wrdata lock.wrdata v(clk) v(xdut.vctrl) v(ref) v(fdiv) v(en) v(lock) supply_charge
.endc
.end
