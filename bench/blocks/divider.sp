divider block bench
.include ../../spice/divider.spice
.include sg13g2_stdcell.spice

.param fclk=64e6 clock_on=1 enable=1

* SUPPLIES
vdiv vdd_div 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK AND ENABLE
vclk_source clk_source 0 pulse(0 {clock_on*vdd} 2n 100p 100p {0.5/fclk-100p} {1/fclk})
xclk_buffer clk clk_source vdd_bench 0 sg13g2_buf_2
ven_source en_source 0 {enable*vdd}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1

xdut clk en out vdd_div 0 divider

* LOAD
xfb_load fb_load out vdd_bench 0 sg13g2_buf_1

.save v(out) v(vdd_div) i(vdiv)

.control
set num_threads=1
set fmin = 0
set fmax = 0
set supply = 0
foreach frequency 5e6 10e6 20e6 64e6 260e6 390e6 600e6 1e9
  alterparam fclk = $frequency
  reset
  let period = 1 / $frequency
  let tstop = 8 * 14 * period
  let tstep = period / 40
  let tmax = min(tstep, 1n)
  tran $&tstep $&tstop 0 $&tmax
  let half = v(vdd_div)[0] / 2
  let tstart = tstop / 3
  meas tran window trig v(out) val=$&half rise=3 targ v(out) val=$&half rise=11
  meas tran high max v(out) from=$&tstart to=$&tstop
  meas tran low min v(out) from=$&tstart to=$&tstop
  let ratio = window * $frequency / 8
  let swing = (high - low) / v(vdd_div)[0]
  if abs(ratio - 8) < 0.02 & swing > 0.9
    set fmax = $frequency
    if $fmin = 0
      set fmin = $frequency
    end
  end
  echo "check $frequency Hz: ratio $&ratio swing $&swing"
  if $frequency = 64e6
    meas tran supply avg i(vdiv) from=$&tstart to=$&tstop
    let supply_ua = -1e6 * supply
    set supply = "$&supply_ua"
  end
  destroy all
end
let f_max_mhz = $fmax / 1e6
let f_min_mhz = $fmin / 1e6
let supply_run_ua = $supply
print f_max_mhz f_min_mhz supply_run_ua

* POWER-DOWN
alterparam enable = 0
alterparam clock_on = 0
reset
tran 1n 2u
meas tran supply_off avg i(vdiv) from=1.5u to=2u
meas tran out_off max v(out) from=1.5u to=2u
let supply_off_ua = -1e6 * supply_off
let out_off_v = out_off
print supply_off_ua out_off_v
.endc
.end
