* Leeward-Bias output currents and supply current for each enable pattern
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

xdut vddblock vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias_loaded

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vblock vdd vddblock 0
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
ven_src0 en_src0 0 {vdd}
ven_src1 en_src1 0 {vdd}
ven_src2 en_src2 0 {vdd}
ven_src3 en_src3 0 {vdd}
ven_snk0 en_snk0 0 {vdd}
ven_snk1 en_snk1 0 {vdd}
ven_snk2 en_snk2 0 {vdd}
ven_snk3 en_snk3 0 {vdd}

* next stages on the same supply as the block: NMOS diodes on the sources, PMOS diodes on the sinks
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every output enabled
op
set top = "$&v(vsupply)"
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
let supply = -i(vsupply)
let block = i(vblock)
wrdata enables_all.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3 supply block

* each output alone
foreach name src0 src1 src2 src3 snk0 snk1 snk2 snk3
  foreach other src0 src1 src2 src3 snk0 snk1 snk2 snk3
    alter ven_$other dc = 0
  end
  alter ven_$name dc = $top
  op
  let src0 = i(vsrc0)
  let src1 = i(vsrc1)
  let src2 = i(vsrc2)
  let src3 = i(vsrc3)
  let snk0 = i(vsnk0)
  let snk1 = i(vsnk1)
  let snk2 = i(vsnk2)
  let snk3 = i(vsnk3)
  let supply = -i(vsupply)
  let block = i(vblock)
  set file = enables_only_{$name}.dat
  wrdata $file src0 src1 src2 src3 snk0 snk1 snk2 snk3 supply block
end

* sources only, sinks only, then none
foreach pattern sources sinks none
  strcmp not_sources $pattern sources
  strcmp not_sinks $pattern sinks
  foreach other src0 src1 src2 src3
    if $not_sources = 0
      alter ven_$other dc = $top
    else
      alter ven_$other dc = 0
    end
  end
  foreach other snk0 snk1 snk2 snk3
    if $not_sinks = 0
      alter ven_$other dc = $top
    else
      alter ven_$other dc = 0
    end
  end
  op
  let src0 = i(vsrc0)
  let src1 = i(vsrc1)
  let src2 = i(vsrc2)
  let src3 = i(vsrc3)
  let snk0 = i(vsnk0)
  let snk1 = i(vsnk1)
  let snk2 = i(vsnk2)
  let snk3 = i(vsnk3)
  let supply = -i(vsupply)
  let block = i(vblock)
  set file = enables_{$pattern}.dat
  wrdata $file src0 src1 src2 src3 snk0 snk1 snk2 snk3 supply block
end
.endc
.end
