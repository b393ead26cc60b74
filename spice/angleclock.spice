.subckt angleclock ref en clk fdiv vdd vss
xbias en nbias vdd vss bias
xpfd ref fdiv en up dn vdd vss pfd

* The VCO gain is negative, so the PFD's up (reference leads) drives the discharge side
xpump dn up nbias en vctrl vdd vss pump

xfilter vctrl en vdd vss loop_filter
xvco vctrl en clk vdd vss vco
xdivider clk en fdiv vdd vss divider
.ends angleclock
