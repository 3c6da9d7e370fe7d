* Leeward-Bias loop gain, Tian probe between the OTA and gp
.param code=19
.param vdd=1.8
.param vref=1.2
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
* top level with the probe in the gp net
xdivider vref vss vhalf leeward_divider
xselfbias vdd vss pd vbp vbn leeward_selfbias
xota vdd vss pd rtop vhalf vbp gpo leeward_ota
vprobe gp gpo dc 0 ac 1
iprobe 0 gp dc 0 ac 0
xrref rtop vss trim0 trim1 trim2 trim3 trim4 leeward_rref
* every output enabled
xbank vdd vss pd vbn gp rtop src0 src1 src2 src3 snk0 snk1 snk2 snk3
+ vdd vdd vdd vdd vdd vdd vdd vdd leeward_bank

* wire loads of the top level
.include spice/leeward_loads.spice
xloads vdd vss vref trim0 trim1 trim2 trim3 trim4 pd vdd vdd vdd vdd vdd vdd vdd vdd
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3 vhalf vbp vbn gp rtop leeward_loads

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
set wr_singlescale
set wr_vecnames

* voltage, then current injection
ac dec 40 100 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 1g

* loop gain, positive at low frequency
let loopgain = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(gp)-ac1.v(gp)*ac2.i(vprobe))+ac1.v(gp)+ac2.i(vprobe)))
wrdata loop.dat loopgain
.endc
.end
