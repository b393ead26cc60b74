pfd block bench
.include ../../spice/pfd.spice
.include ../../spice/bias.spice
.include ../../spice/pump.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vpfd vdd_pfd 0 {vdd}
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
vbench vdd_bench 0 {vdd}

* STIMULUS
* Cycles 0 to 3 in phase, 4 to 7 with ref 2 ns ahead, 8 to 11 with fb 2 ns ahead, then en low.
vref_source ref_source 0 pwl(0 0 100.0000n 0 100.1000n {vdd} 162.5000n {vdd} 162.6000n 0 225.0000n 0 225.1000n {vdd} 287.5000n {vdd} 287.6000n 0 350.0000n 0 350.1000n {vdd} 412.5000n {vdd} 412.6000n 0 475.0000n 0 475.1000n {vdd} 537.5000n {vdd} 537.6000n 0 600.0000n 0 600.1000n {vdd} 662.5000n {vdd} 662.6000n 0 725.0000n 0 725.1000n {vdd} 787.5000n {vdd} 787.6000n 0 850.0000n 0 850.1000n {vdd} 912.5000n {vdd} 912.6000n 0 975.0000n 0 975.1000n {vdd} 1037.5000n {vdd} 1037.6000n 0 1100.0000n 0 1100.1000n {vdd} 1162.5000n {vdd} 1162.6000n 0 1225.0000n 0 1225.1000n {vdd} 1287.5000n {vdd} 1287.6000n 0 1350.0000n 0 1350.1000n {vdd} 1412.5000n {vdd} 1412.6000n 0 1475.0000n 0 1475.1000n {vdd} 1537.5000n {vdd} 1537.6000n 0)
vfb_source fb_source 0 pwl(0 0 100.0000n 0 100.1000n {vdd} 162.5000n {vdd} 162.6000n 0 225.0000n 0 225.1000n {vdd} 287.5000n {vdd} 287.6000n 0 350.0000n 0 350.1000n {vdd} 412.5000n {vdd} 412.6000n 0 475.0000n 0 475.1000n {vdd} 537.5000n {vdd} 537.6000n 0 602.0000n 0 602.1000n {vdd} 664.5000n {vdd} 664.6000n 0 727.0000n 0 727.1000n {vdd} 789.5000n {vdd} 789.6000n 0 852.0000n 0 852.1000n {vdd} 914.5000n {vdd} 914.6000n 0 977.0000n 0 977.1000n {vdd} 1039.5000n {vdd} 1039.6000n 0 1098.0000n 0 1098.1000n {vdd} 1160.5000n {vdd} 1160.6000n 0 1223.0000n 0 1223.1000n {vdd} 1285.5000n {vdd} 1285.6000n 0 1348.0000n 0 1348.1000n {vdd} 1410.5000n {vdd} 1410.6000n 0 1473.0000n 0 1473.1000n {vdd} 1535.5000n {vdd} 1535.6000n 0)
ven_source en_source 0 pwl(0 0 50n 0 50.1n {vdd} 1.6u {vdd} 1.6001u 0)
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_1
xfb_buffer fb fb_source vdd_bench 0 sg13g2_buf_1
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1

xdut ref fb en up dn vdd_pfd 0 pfd

* LOAD
xbias en nbias vdd_bias 0 bias
xpump dn up nbias en vctrl vdd_pump 0 pump
vctrl vctrl 0 0.6

.tran 100p 2.2u
.save v(up) v(dn) v(vdd_pfd) i(vpfd) i(vbias) i(vpump) i(vctrl)

.control
set num_threads=1
run
let half = v(vdd_pfd)[0] / 2

* PULSE WIDTHS
meas tran up_phase trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_phase trig v(dn) val=$&half fall=2 targ v(dn) val=$&half rise=2
meas tran up_lead trig v(up) val=$&half rise=6 targ v(up) val=$&half fall=6
meas tran dn_lead trig v(dn) val=$&half fall=6 targ v(dn) val=$&half rise=6
meas tran up_lag trig v(up) val=$&half rise=10 targ v(up) val=$&half fall=10
meas tran dn_lag trig v(dn) val=$&half fall=10 targ v(dn) val=$&half rise=10
let reset_pulse_ns = 1e9 * min(vecmin(up_phase), vecmin(dn_phase))
let up_lead_ns = 1e9 * up_lead
let dn_lag_ns = 1e9 * dn_lag
let up_lag_ns = 1e9 * up_lag
let dn_lead_ns = 1e9 * dn_lead
print reset_pulse_ns up_lead_ns dn_lead_ns up_lag_ns dn_lag_ns

* SUPPLY CURRENT
meas tran pfd_run avg i(vpfd) from=150n to=550n
meas tran pfd_off avg i(vpfd) from=2.0u to=2.2u
meas tran bias_run avg i(vbias) from=150n to=550n
meas tran bias_off avg i(vbias) from=2.0u to=2.2u
meas tran pump_run avg i(vpump) from=150n to=550n
meas tran pump_off avg i(vpump) from=2.0u to=2.2u
let pfd_supply_ua = -1e6 * pfd_run
let pfd_off_ua = -1e6 * pfd_off
let bias_supply_ua = -1e6 * bias_run
let bias_off_ua = -1e6 * bias_off
let pump_supply_ua = -1e6 * pump_run
let pump_off_ua = -1e6 * pump_off
print pfd_supply_ua pfd_off_ua bias_supply_ua bias_off_ua pump_supply_ua pump_off_ua

* NET PUMP CHARGE PER CYCLE, IN PHASE AND WITH 2 NS LEADS
* Each window is one period from 10 ns before the earlier edge, since fb comes first in the lag
* cycles and the next cycle's fb edge (1473 ns) must stay out of the last window.
meas tran charge_phase integ i(vctrl) from=340n to=465n
meas tran charge_lead integ i(vctrl) from=840n to=965n
meas tran charge_lag integ i(vctrl) from=1340n to=1465n
let charge_phase_fc = 1e15 * charge_phase
let charge_lead_fc = 1e15 * charge_lead
let charge_lag_fc = 1e15 * charge_lag
print charge_phase_fc charge_lead_fc charge_lag_fc
.endc
.end
