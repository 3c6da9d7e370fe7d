* Leeward-Bias output enables, src0 and snk0 switched at both ends of their range
.param code=19
.param vdd=1.8
.param vref=1.2
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param srclow=0
.param srchigh={vdd-0.45}
.param snklow=0.45
.param snkhigh={vdd}
.include spice/leeward_bias.spice
.include spice/leeward_loads.spice

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 vdd vdd vdd en_snk0 vdd vdd vdd src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias_loaded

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

* Enables from logic on VDD with 1 ns edges: off at 5 us (pins at the far
* ends of their range), on at 65 us and off at 80 us (near ends), on at 110 us.
vensrc en_src0 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.001u 0 65u 0 65.001u {vdd} 80u {vdd} 80.001u 0
+ 110u 0 110.001u {vdd})
vensnk en_snk0 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.001u 0 65u 0 65.001u {vdd} 80u {vdd} 80.001u 0
+ 110u 0 110.001u {vdd})

* Switched pins, moved with 100 ns edges while disabled: to the far rail at
* 20 us and back at 35 us, to the near ends at 50 us and back at 95 us. At
* 125 us they go to the far rail while enabled, as when a stage powers down
* without disabling its output first, and come back at 140 us.
vpinsrc pinsrc 0 dc {srclow} pwl(0 {srclow} 20u {srclow} 20.1u {vdd} 35u {vdd} 35.1u {srclow}
+ 50u {srclow} 50.1u {srchigh} 95u {srchigh} 95.1u {srclow} 125u {srclow} 125.1u {vdd} 140u {vdd}
+ 140.1u {srclow})
vsrc0 src0 pinsrc 0
vpinsnk pinsnk 0 dc {snkhigh} pwl(0 {snkhigh} 20u {snkhigh} 20.1u 0 35u 0 35.1u {snkhigh}
+ 50u {snkhigh} 50.1u {snklow} 95u {snklow} 95.1u {snkhigh} 125u {snkhigh} 125.1u 0 140u 0
+ 140.1u {snkhigh})
vsnk0 pinsnk snk0 0

* next stages on the other outputs: NMOS diodes on the sources, PMOS diodes on the sinks
vsrc1 src1 load1 0
vsrc2 src2 load2 0
vsrc3 src3 load3 0
xload1 load1 load1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 load2 load2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 load3 load3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsnk1 load5 snk1 0
vsnk2 load6 snk2 0
vsnk3 load7 snk3 0
xload5 load5 load5 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 load6 load6 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 load7 load7 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gear integration, trapezoidal rings on the edges
.options method=gear

* Hold currents to 10 pA. At the default 1 pA the time step of the whole
* extracted block can collapse to under 0.1 ns while gp slews after pd falls.
.options abstol=1e-11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* off current over the whole pin range, both outputs disabled, a live output beside them
op
set top = "$&v(vsupply)"
let step = v(vsupply) / 20
set step = "$&step"
alter vensrc dc = 0
alter vensnk dc = 0
save i(vsrc0) i(vsnk0) i(vsrc2) i(vsnk2)
dc vpinsrc 0 $top $step
let src0 = i(vsrc0)
let src2 = i(vsrc2)
wrdata enables_off_src.dat src0 src2
dc vpinsnk 0 $top $step
let snk0 = i(vsnk0)
let snk2 = i(vsnk2)
wrdata enables_off_snk.dat snk0 snk2

* Restore the start of the transient, since ngspice takes its operating
* point from the DC values
alter vensrc dc = $top
alter vensnk dc = $top
alter vpinsrc dc = 0
alter vpinsnk dc = $top

* edges
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3)
* probes: ramp_save
tran 2n 155u 0 20n
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
* probes: ramp_read
wrdata enables.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3 src_pass src_dump snk_pass snk_dump

.endc
.end
