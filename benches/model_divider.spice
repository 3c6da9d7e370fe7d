* Leeward-Bias model parameters, reference divider
.param vref=1.2

xdivider vref vss vhalf leeward_divider

* bench reference through its source resistance, output into a gate
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100
vground vss 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ratio = v(vhalf) / v(vref)
let load = v(vref) / (-i(vrefsrc))
let pin = v(vref)
wrdata model_divider.dat ratio load pin
.endc
.end
