* Leeward-Bias divider ratio, loaded by the OTA's inverting input
xdivider vref vss vhalf leeward_divider

* supply, ground and bench reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100

* OTA inverting input device with its half of the tail current
itail vdd tail 2.5u
xinput drain vhalf tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1
vdrain drain vss 0.3

.control
set num_threads=1
op
let ratio = v(vhalf) / v(vref)
let ratio_error_pct = abs(ratio / 0.5 - 1) * 100
let vref_load_ua = -i(vrefsrc) * 1e6
let tail_v = v(tail)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "vref_load_ua = $&vref_load_ua"
echo "tail_v = $&tail_v"
.endc
.end
