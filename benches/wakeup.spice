* Leeward-Bias wake-up, pd falls at 10 us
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
vpd pdsrc 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rpd pdsrc pd 1k
btrim0 t0 0 v = v(vsupply)*{bit0}
btrim1 t1 0 v = v(vsupply)*{bit1}
btrim2 t2 0 v = v(vsupply)*{bit2}
btrim3 t3 0 v = v(vsupply)*{bit3}
btrim4 t4 0 v = v(vsupply)*{bit4}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

* next stages: NMOS diodes on the sources, PMOS diodes on the sinks
vsrc0 src0 load0 0
vsrc1 src1 load1 0
vsrc2 src2 load2 0
vsrc3 src3 load3 0
xload0 load0 load0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 load1 load1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 load2 load2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 load3 load3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsnk0 load4 snk0 0
vsnk1 load5 snk1 0
vsnk2 load6 snk2 0
vsnk3 load7 snk3 0
xload4 load4 load4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 load5 load5 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 load6 load6 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 load7 load7 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gear integration, trapezoidal rings on the diode-load currents
.options method=gear

* Hold currents to 10 pA and voltages to 10 uV. At the defaults the time
* step of the whole extracted block can collapse to under 0.1 ns while rtop
* is still at 0 V and gp slews, because nodes between devices that are
* both off then carry only numerical noise.
.options abstol=1e-11 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* live state for the final values
op
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
wrdata wakeup_op.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3

* power-down, then wake-up
save i(vsupply) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3)
* probes: start_save
tran 10n 60u 0 20n
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
* probes: start_read
let vdd_current = -i(vsupply)
linearize src0 src1 src2 src3 snk0 snk1 snk2 snk3 start_selfbias start_bank vdd_current
wrdata wakeup.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3 start_selfbias start_bank vdd_current
.endc
.end
