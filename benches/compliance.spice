* Leeward-Bias output compliance
.param code=19
.param vdd=1.8
.param vref=1.2
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.include spice/leeward_bias.spice
.include spice/leeward_loads.spice

* every output enabled
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ vdd vdd vdd vdd vdd vdd vdd vdd src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias_loaded

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtrim0 t0 0 {vdd*bit0}
vtrim1 t1 0 {vdd*bit1}
vtrim2 t2 0 {vdd*bit2}
vtrim3 t3 0 {vdd*bit3}
vtrim4 t4 0 {vdd*bit4}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

* swept outputs, the other side at mid-rail
vsrc0 src0 srcbus 0
vsrc1 src1 srcbus 0
vsrc2 src2 srcbus 0
vsrc3 src3 srcbus 0
vsnk0 snkbus snk0 0
vsnk1 snkbus snk1 0
vsnk2 snkbus snk2 0
vsnk3 snkbus snk3 0
* pin voltage as a fraction of vdd, ramped in turn by the sweeps below
vsrcfrac srcfrac 0 dc 0.5 pwl(0 0 20m 1)
vsnkfrac snkfrac 0 dc 0.5 pwl(0 0.5 20m 0.5)
bsrcbus srcbus 0 v = {vdd}*v(srcfrac)
bsnkbus snkbus 0 v = {vdd}*v(snkfrac)

* gear integration, with currents held to 10 pA and voltages to 10 uV
.options method=gear abstol=1e-11 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation margins at mid-rail
op
* probes: margins

* Sweep each side by a ramp over 20 ms, slow enough to stand for a dc
* sweep: the currents lag their dc values by under 0.001 %. A dc sweep of
* the whole extracted block takes many times longer, because ngspice falls
* back to a full operating point at nearly every point.
alter vsrcfrac dc = 0

* sources from 0 to vdd
tran 50u 20m 0 50u
let v = v(srcbus)
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
wrdata compliance_src.dat v src0 src1 src2 src3

* sinks from 0 to vdd
alter @vsrcfrac[pwl] = [ 0 0.5 20m 0.5 ]
alter vsrcfrac dc = 0.5
alter @vsnkfrac[pwl] = [ 0 0 20m 1 ]
alter vsnkfrac dc = 0
tran 50u 20m 0 50u
let v = v(snkbus)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
wrdata compliance_snk.dat v snk0 snk1 snk2 snk3
.endc
.end
