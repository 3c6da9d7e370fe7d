* Leeward-Bias self-biased reference alone, bias current after a supply ramp
.param vdd=1.8

* supply ramped in 1 us, pd low
vsupply supply 0 pwl(0 0 1u 0 2u {vdd})
rsupply supply vdd 0.5
vground vss 0 0
vpd pdsrc 0 0
rpd pdsrc pd 1k

xdut vdd vss pd vbp vbn leeward_selfbias

* OTA tail, two vbp units
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vtail vdd tail 0.55

* OTA second-stage load, twelve vbp units
xload load vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
vload load vss 0.9

* bank release stack, two vbn gates
xrelease release vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
vrelease release vss 0.9

.control
set num_threads=1

* Ramp the supply and let the loop settle
echo progress: selfbias, 1 us supply ramp
tran 10n 22u 0 10n

* Take each vbp unit's current 20 us after the ramp
meas tran tail find i(vtail) at=22u
let unit = -tail / 2 * 1e6
echo unit_ua = $&unit
.endc
.end
