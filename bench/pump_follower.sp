pump dummy follower step response
.include ../spice/bias.spice
.include ../spice/pump.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* ENABLE AND IDLE SWITCH DRIVE
ven_source en_source 0 {vdd}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vcharge_source charge_source 0 {vdd}
xcharge_buffer charge charge_source vdd_bench 0 sg13g2_buf_1
vdischarge_source discharge_source 0 0
xdischarge_buffer discharge discharge_source vdd_bench 0 sg13g2_buf_1

xbias en nbias vdd 0 bias
xdut charge discharge nbias en out vdd 0 pump

* OUTPUT LEVEL AND STEPS
* Each microsecond holds one level of out, steps it 20 mV up at 400 ns and back at 700 ns. The
* 1 ns edges come through 1 kOhm, so out follows the source and dummy shows the follower alone.
vlevel level 0 pwl(
+ 0 0.25 400n 0.25 401n 0.27 700n 0.27 701n 0.25 1000n 0.25
+ 1001n 0.35 1400n 0.35 1401n 0.37 1700n 0.37 1701n 0.35 2000n 0.35
+ 2001n 0.50 2400n 0.50 2401n 0.52 2700n 0.52 2701n 0.50 3000n 0.50
+ 3001n 0.70 3400n 0.70 3401n 0.72 3700n 0.72 3701n 0.70 4000n 0.70
+ 4001n 0.80 4400n 0.80 4401n 0.82 4700n 0.82 4701n 0.80 5000n 0.80
+ 5001n 0.90 5400n 0.90 5401n 0.92 5700n 0.92 5701n 0.90 6000n 0.90
+ 6001n 0.95 6400n 0.95 6401n 0.97 6700n 0.97 6701n 0.95 7000n 0.95
+ 7001n 1.02 7400n 1.02 7401n 1.04 7700n 1.04 7701n 1.02 8000n 1.02)
rsource level out 1k
xout_wire out 0 cparasitic c=20f

.tran 0.1n 8u 0 0.25n
.save v(out) v(xdut.dummy)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let dummy = v(xdut.dummy)
linearize v(out) dummy
wrdata pump_follower.wrdata v(out) dummy
.endc
.end
