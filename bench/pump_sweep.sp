pump current against vctrl
.include ../spice/bias.spice
.include ../spice/pump.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias en nbias vdd 0 bias

* SOURCE ONLY AND SINK ONLY
xsource low low nbias en outsrc vdd 0 pump
xsink high high nbias en outsnk vdd 0 pump

* AMMETERS AT VCTRL
vc vc 0 0.6
vsrc vc outsrc 0
vsnk outsnk vc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
dc vc 0 $&top 0.01
let source = -i(vsrc)
let sink = -i(vsnk)
let vdd_level = v(vdd)
* read_wrdata wants a scale named time, so the swept voltage takes that name
let time = v(vc)
setscale time
wrdata pump_sweep.txt v(vc) vdd_level source sink
.endc
.end
