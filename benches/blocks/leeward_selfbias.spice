Leeward-Bias self-bias block testbench
* Corner header: when run by hand, .include one (tt, ss_cold or ff_hot form) on the next line
.include build/leeward_selfbias.spice

* Use Gear integration. The trapezoidal rule leaves spurious currents of
* about 0.1 uA that decay over tens of microseconds after each pd edge.
.option method=gear

* Event times: ramp ends at 2 us, pd rises at 32 us and falls at 62 us.
* The sample times in .control are written for these, so change them together.
.param tstart=1u ramp=1u
.param tup={tstart+ramp} tsleep={tup+30u} twake={tup+60u}

* Supply and power-down pin
vsupply supply 0 pwl(0 0 {tstart} 0 {tup} {vdd})
rsupply supply vdd 0.5
vblock vdd vdd_block 0
vpd pd_drive 0 pwl(0 0 {tsleep} 0 {tsleep+1n} {vdd} {twake} {vdd} {twake+1n} 0)
rpd pd_drive pd 1k

X1 vdd_block 0 pd vbp vbn leeward_selfbias

* OTA tail, two vbp units
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
vtail vdd tail 0.55

* OTA second-stage load, twelve vbp units
Xload load vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 mult=1 m=1
vload load 0 0.9

* One vbn unit
Xsink sink vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vsink sink 0 0.9

.control
set num_threads=1
save all @m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[ibd]

* Run the fast ramp and a power-down cycle
echo progress: 1 us ramp and power-down cycle
tran 10n 82u 0 10n

* Sample currents awake, asleep and after wake-up
let tail = -i(vtail)
let load = i(vload)
let sink = -i(vsink)
let startup = abs(@m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[id] - @m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[ibd])
meas tran tail_up find tail at=22u
meas tran load_up find load at=22u
meas tran sink_up find sink at=22u
meas tran startup_up find startup at=22u
meas tran block_sleep find i(vblock) at=55u
meas tran tail_wake find tail at=82u
meas tran load_wake find load at=82u
meas tran sink_wake find sink at=82u
meas tran startup_wake find startup at=82u

* Find the last exit from the 1% band
let out_up = (time lt 32u) * ((abs(tail - tail_up) gt 0.01 * tail_up) + (abs(load - load_up) gt 0.01 * load_up) + (abs(sink - sink_up) gt 0.01 * sink_up))
let settle_up = vecmax(time * (out_up gt 0)) - 2u
let out_wake = (abs(tail - tail_wake) gt 0.01 * tail_wake) + (abs(load - load_wake) gt 0.01 * load_wake) + (abs(sink - sink_wake) gt 0.01 * sink_wake)
let settle_wake = vecmax(time * (out_wake gt 0)) - 62u

* Run the slow ramp
echo progress: 1 ms ramp
alterparam ramp=1m
reset
save all @m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[ibd]
tran 20n 1.021m 0 20n
let tail = -i(vtail)
let load = i(vload)
let sink = -i(vsink)
let startup = abs(@m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[id] - @m.x1.xmnstart.msky130_fd_pr__nfet_01v8_lvt[ibd])
meas tran tail_slow find tail at=1.021m
meas tran load_slow find load at=1.021m
meas tran sink_slow find sink at=1.021m
meas tran startup_slow find startup at=1.021m
let out_slow = (abs(tail - tail_slow) gt 0.01 * tail_slow) + (abs(load - load_slow) gt 0.01 * load_slow) + (abs(sink - sink_slow) gt 0.01 * sink_slow)
let settle_slow = vecmax(time * (out_slow gt 0)) - 1.001m

* Convert to figures
* Give every step its own name. A failed step then leaves its figure
* undefined and printed without a number, instead of reusing an old value.
let branch_ua = tran1.tail_up / 2 * 1e6
let sink_ua = tran1.sink_up * 1e6
let startup_up_na = tran1.startup_up * 1e9
let startup_wake_na = tran1.startup_wake * 1e9
let startup_slow_na = startup_slow * 1e9
let startup_pair_na = startup_up_na * (startup_up_na ge startup_wake_na) + startup_wake_na * (startup_wake_na gt startup_up_na)
let startup_na = startup_pair_na * (startup_pair_na ge startup_slow_na) + startup_slow_na * (startup_slow_na gt startup_pair_na)
let pd_vdd_na = tran1.block_sleep * 1e9
let ramp_fast_settle_us = (tran1.settle_up + abs(tran1.settle_up)) / 2 * 1e6
let ramp_slow_settle_us = (settle_slow + abs(settle_slow)) / 2 * 1e6
let wakeup_settle_us = (tran1.settle_wake + abs(tran1.settle_wake)) / 2 * 1e6
let ramp_settle_us = ramp_fast_settle_us * (ramp_fast_settle_us ge ramp_slow_settle_us) + ramp_slow_settle_us * (ramp_slow_settle_us gt ramp_fast_settle_us)
let settle_us = ramp_settle_us * (ramp_settle_us ge wakeup_settle_us) + wakeup_settle_us * (wakeup_settle_us gt ramp_settle_us)

* Print figures
echo branch_ua = $&branch_ua
echo sink_ua = $&sink_ua
echo startup_na = $&startup_na
echo pd_vdd_na = $&pd_vdd_na
echo ramp_fast_settle_us = $&ramp_fast_settle_us
echo ramp_slow_settle_us = $&ramp_slow_settle_us
echo wakeup_settle_us = $&wakeup_settle_us
echo settle_us = $&settle_us
.endc
.end
