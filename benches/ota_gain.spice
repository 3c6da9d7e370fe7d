* Leeward-Bias OTA open-loop gain, biased and loaded as in the block
.param vdd=1.8

xota vdd vss pd inp inn vbp out leeward_ota

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vbp from a diode like the selfbias's MP1, at 2.5 uA
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp vss 2.5u

* vhalf from the divider's source impedance
vhalf half 0 0.6
rhalf half inn 60k

* Reference unit sized as the bank's MP0 (W = 64 um in 8 fingers), so that
* out sits where gp sits in the block; a smaller unit pulls out far lower
* and drives the second stage out of saturation at ss_cold.
xpass rtop out vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xrref rtop vss vss sky130_fd_pr__res_high_po W=1.41 L=263

* mirror gate line, 1000 um2 of MIM
xgate out vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

* The loop closes through the inductor at DC only. Well below 10 Hz inp
* follows the drive through the capacitor, so the loop is open for AC.
lreturn rtop inp 1e9
cdrive drive inp 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save out inp inn rtop

* operating point
op
let out_v = v(out)
let rtop_v = v(rtop)
echo "out_v = $&out_v"
echo "rtop_v = $&rtop_v"

* open-loop gain from inp - inn to out
ac dec 40 1 1g
let gain = v(out)/(v(inp)-v(inn))
let gain_mag = abs(gain)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
meas ac gain_100k find gain_mag at=100k
meas ac ugf_hz when gain_mag=1 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
