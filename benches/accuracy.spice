* Leeward-Bias accuracy, outputs at mid-rail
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

.control
set num_threads=1
op
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
print src0 src1 src2 src3 snk0 snk1 snk2 snk3 v(xdut.xcore.rtop) v(xdut.xcore.gp) v(xdut.xcore.xbank.vcp) v(xdut.xcore.xbank.vgn) v(xdut.xcore.xbank.vcn)
set wr_singlescale
set wr_vecnames
wrdata accuracy.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3
.endc
.end
