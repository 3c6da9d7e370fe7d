* Leeward-Bias quiescent current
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

* outputs held at mid-rail
vsrc0 src0 mid 0
vsrc1 src1 mid 0
vsrc2 src2 mid 0
vsrc3 src3 mid 0
vsnk0 mid snk0 0
vsnk1 mid snk1 0
vsnk2 mid snk2 0
vsnk3 mid snk3 0
vmid mid 0 {vdd/2}

* gear integration, trapezoidal rings on the diode-load currents
.options method=gear

* Hold currents to 10 pA. At the default 1 pA the time step of the whole
* extracted block can collapse to under 0.1 ns while gp slews after pd falls.
.options abstol=1e-11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u 0 50n
let vdd_current = -i(vsupply)
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
linearize vdd_current src0 src1 src2 src3
wrdata power.dat vdd_current src0 src1 src2 src3
.endc
.end
