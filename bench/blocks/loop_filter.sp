loop filter block bench
.include ../../spice/loop_filter.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vfilter vdd_filter 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}

* CHARGE AND DISCHARGE
* 15 uA for 2 us, then en falls at 3 us and the switches clear both capacitors.
ven_source en_source 0 pwl(0 0 50n 0 50.1n {vdd} 3u {vdd} 3.0001u 0)
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
icharge 0 vctrl pwl(0 0 100n 0 100.1n 15u 2.1u 15u 2.1001u 0)
xdut vctrl en vdd_filter 0 loop_filter

* LEAKAGE AT THE TOP OF THE RANGE
vheld held 0 {vdd - 0.3}
xleak held high vdd_bench 0 loop_filter

* IMPEDANCE
iac 0 probe dc 0 ac 1
xac probe high vdd_bench 0 loop_filter

.control
set num_threads=1
tran 1n 6u
meas tran early find v(vctrl) at=1.1u
meas tran late find v(vctrl) at=2.1u
let total_pf = 1e12 * 15e-6 * 1e-6 / (late - early)
let top = v(vdd_filter)[0]
meas tran peak max v(vctrl) from=2u to=3u
meas tran cleared when v(vctrl)=0.01 fall=1 from=3u
let discharge_ns = 1e9 * (cleared - 3e-6)
meas tran leak avg i(vheld) from=4u to=6u
let leak_na = -1e9 * leak
meas tran supply_off avg i(vfilter) from=5u to=6u
let supply_off_ua = -1e6 * supply_off
print total_pf discharge_ns leak_na supply_off_ua

ac dec 1 1k 1g
let c1_plus_c2_pf = 1e12 / (2 * pi * real(frequency[0]) * mag(v(probe)[0]))
let c2_pf = 1e12 / (2 * pi * real(frequency[6]) * mag(v(probe)[6]))
let omega = 2 * pi * real(frequency[3])
let branch = 1 / (1 / v(probe)[3] - j(omega * c2_pf * 1e-12))
let r1_kohm = real(branch) / 1e3
print c1_plus_c2_pf c2_pf r1_kohm
.endc
.end
