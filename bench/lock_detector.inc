* LOCK DETECTOR THROUGH D_COSIM
* Bridges at half the supply. Each input bridge takes 50 ps, the detector's output 0.2 ns (a flop's
* clock to output), and the output bridge 50 ps edges, in place of XSPICE's 1 ns defaults.
.model detector_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model detector d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lock_detect.vvp"] delay=0.2n
.model detector_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
adetector_input [ref fdiv en] [ref_digital fdiv_digital en_digital] detector_input
adetector [ref_digital fdiv_digital en_digital] [lock_digital] detector
adetector_output [lock_digital] [lock] detector_output

* PIN LOADS
* Flop pins of the RTL on each input (typical Liberty, sg13g2_dfrbp_1: CLK 2.80 fF, RESET_B 5.13 fF).
* ref_clk and fdiv clock 39 and 24 flops, of which the Liberty's fanout limit of 8 leaves 8 on the pin
* and buffers the rest. en reaches four RESET_B pins and one sg13g2_and2_1 input (2.54 fF).
xref_pins ref 0 cparasitic c=22.4f
xfdiv_pins fdiv 0 cparasitic c=22.4f
xen_pins en 0 cparasitic c=23.1f
