* Leeward-Bias output bank alone, compliance with a 10 uA reference
.param vdd=1.8
.param srcmid={vdd/2/(vdd-0.45)}
.param snkmid={(vdd/2-0.45)/(vdd-0.45)}

* every output enabled
xbank vdd vss pd vbn ref ref src0 src1 src2 src3 snk0 snk1 snk2 snk3
+ vdd vdd vdd vdd vdd vdd vdd vdd leeward_bank

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0
vpd pdsrc 0 0
rpd pdsrc pd 1k

* reference branch diode-connected through its cascode
iref ref vss 10u

* vbn from an NMOS diode at the selfbias current
ibias vdd vbn 2.5u
xbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sources swept from 0 to vdd - 0.45, sinks from 0.45 to vdd
vsrc0 srcbus src0 0
vsrc1 srcbus src1 0
vsrc2 srcbus src2 0
vsrc3 srcbus src3 0
vsnk0 snk0 snkbus 0
vsnk1 snk1 snkbus 0
vsnk2 snk2 snkbus 0
vsnk3 snk3 snkbus 0
vsrcfrac srcfrac 0 dc {srcmid} pwl(0 0 20m 1)
vsnkfrac snkfrac 0 dc {snkmid} pwl(0 {snkmid} 20m {snkmid})
bsrcbus srcbus 0 v = ({vdd}-0.45)*v(srcfrac)
bsnkbus snkbus 0 v = 0.45 + ({vdd}-0.45)*v(snkfrac)

* gear integration, with currents held to 10 pA and voltages to 10 uV
.options method=gear abstol=1e-11 vntol=1e-5

.control
set num_threads=1

* mid-rail currents
op
set mid0 = "$&i(vsrc0)"
set mid1 = "$&i(vsrc1)"
set mid2 = "$&i(vsrc2)"
set mid3 = "$&i(vsrc3)"
set mid4 = "$&i(vsnk0)"
set mid5 = "$&i(vsnk1)"
set mid6 = "$&i(vsnk2)"
set mid7 = "$&i(vsnk3)"
set srcmid = "$&v(srcfrac)"

* Sweep each side by a ramp over 20 ms, slow enough to stand for a dc
* sweep, because a dc sweep falls back to a full operating point at
* nearly every point

* sources over their range
alter vsrcfrac dc = 0
tran 50u 20m 0 50u
let dev0 = vecmax(abs(i(vsrc0) - ($mid0)))/abs($mid0)*100
set dev0 = "$&dev0"
let dev1 = vecmax(abs(i(vsrc1) - ($mid1)))/abs($mid1)*100
set dev1 = "$&dev1"
let dev2 = vecmax(abs(i(vsrc2) - ($mid2)))/abs($mid2)*100
set dev2 = "$&dev2"
let dev3 = vecmax(abs(i(vsrc3) - ($mid3)))/abs($mid3)*100
set dev3 = "$&dev3"

* sinks over their range
alter @vsrcfrac[pwl] = [ 0 $srcmid 20m $srcmid ]
alter vsrcfrac dc = $srcmid
alter @vsnkfrac[pwl] = [ 0 0 20m 1 ]
alter vsnkfrac dc = 0
tran 50u 20m 0 50u
let dev4 = vecmax(abs(i(vsnk0) - ($mid4)))/abs($mid4)*100
set dev4 = "$&dev4"
let dev5 = vecmax(abs(i(vsnk1) - ($mid5)))/abs($mid5)*100
set dev5 = "$&dev5"
let dev6 = vecmax(abs(i(vsnk2) - ($mid6)))/abs($mid6)*100
set dev6 = "$&dev6"
let dev7 = vecmax(abs(i(vsnk3) - ($mid7)))/abs($mid7)*100
set dev7 = "$&dev7"

* worst output
compose deviations values $dev0 $dev1 $dev2 $dev3 $dev4 $dev5 $dev6 $dev7
let deviation_pct = vecmax(deviations)
let mid_ua = abs($mid1)*1e6
echo "mid_ua = $&mid_ua"
echo "deviation_pct = $&deviation_pct"
.endc
.end
