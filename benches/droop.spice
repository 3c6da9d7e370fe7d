* Leeward-Bias supply droops, several in one run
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

* droops: level in V, width at half depth, start of the fall
* Each droop is followed by its own window, long enough for every output to settle
* before the next droop starts, so the reader can take each case from a settled state.
.param edge=100n window=40u
.param level1=0 width1=1u start1=5u
.param level2=0 width2=3u start2={start1+width1+edge+window}
.param level3=0 width3=10u start3={start2+width2+edge+window}
.param level4=0.6 width4=1u start4={start3+width3+edge+window}
.param level5=0.6 width5=3u start5={start4+width4+edge+window}
.param level6=0.6 width6=10u start6={start5+width5+edge+window}
.param level7=0.9 width7=1u start7={start6+width6+edge+window}
.param level8=0.9 width8=3u start8={start7+width7+edge+window}
.param level9=0.9 width9=10u start9={start8+width8+edge+window}
.param level10=1.05 width10=1u start10={start9+width9+edge+window}
.param level11=1.05 width11=3u start11={start10+width10+edge+window}
.param level12=1.05 width12=10u start12={start11+width11+edge+window}
.param level13=1.2 width13=1u start13={start12+width12+edge+window}
.param level14=1.2 width14=3u start14={start13+width13+edge+window}
.param level15=1.2 width15=10u start15={start14+width14+edge+window}
.param level16=1.35 width16=1u start16={start15+width15+edge+window}
.param level17=1.35 width17=3u start17={start16+width16+edge+window}
.param level18=1.35 width18=10u start18={start17+width17+edge+window}
.param level19=1.45 width19=1u start19={start18+width18+edge+window}
.param level20=1.45 width20=3u start20={start19+width19+edge+window}
.param level21=1.45 width21=10u start21={start20+width20+edge+window}
.param level22=1.5 width22=1u start22={start21+width21+edge+window}
.param level23=1.5 width23=3u start23={start22+width22+edge+window}
.param level24=1.5 width24=10u start24={start23+width23+edge+window}

* supplies and pins
vsupply vsupply 0 dc {vdd} pwl(0 {vdd}
+ {start1} {vdd} {start1+edge} {level1} {start1+width1} {level1} {start1+width1+edge} {vdd}
+ {start2} {vdd} {start2+edge} {level2} {start2+width2} {level2} {start2+width2+edge} {vdd}
+ {start3} {vdd} {start3+edge} {level3} {start3+width3} {level3} {start3+width3+edge} {vdd}
+ {start4} {vdd} {start4+edge} {level4} {start4+width4} {level4} {start4+width4+edge} {vdd}
+ {start5} {vdd} {start5+edge} {level5} {start5+width5} {level5} {start5+width5+edge} {vdd}
+ {start6} {vdd} {start6+edge} {level6} {start6+width6} {level6} {start6+width6+edge} {vdd}
+ {start7} {vdd} {start7+edge} {level7} {start7+width7} {level7} {start7+width7+edge} {vdd}
+ {start8} {vdd} {start8+edge} {level8} {start8+width8} {level8} {start8+width8+edge} {vdd}
+ {start9} {vdd} {start9+edge} {level9} {start9+width9} {level9} {start9+width9+edge} {vdd}
+ {start10} {vdd} {start10+edge} {level10} {start10+width10} {level10} {start10+width10+edge} {vdd}
+ {start11} {vdd} {start11+edge} {level11} {start11+width11} {level11} {start11+width11+edge} {vdd}
+ {start12} {vdd} {start12+edge} {level12} {start12+width12} {level12} {start12+width12+edge} {vdd}
+ {start13} {vdd} {start13+edge} {level13} {start13+width13} {level13} {start13+width13+edge} {vdd}
+ {start14} {vdd} {start14+edge} {level14} {start14+width14} {level14} {start14+width14+edge} {vdd}
+ {start15} {vdd} {start15+edge} {level15} {start15+width15} {level15} {start15+width15+edge} {vdd}
+ {start16} {vdd} {start16+edge} {level16} {start16+width16} {level16} {start16+width16+edge} {vdd}
+ {start17} {vdd} {start17+edge} {level17} {start17+width17} {level17} {start17+width17+edge} {vdd}
+ {start18} {vdd} {start18+edge} {level18} {start18+width18} {level18} {start18+width18+edge} {vdd}
+ {start19} {vdd} {start19+edge} {level19} {start19+width19} {level19} {start19+width19+edge} {vdd}
+ {start20} {vdd} {start20+edge} {level20} {start20+width20} {level20} {start20+width20+edge} {vdd}
+ {start21} {vdd} {start21+edge} {level21} {start21+width21} {level21} {start21+width21+edge} {vdd}
+ {start22} {vdd} {start22+edge} {level22} {start22+width22} {level22} {start22+width22+edge} {vdd}
+ {start23} {vdd} {start23+edge} {level23} {start23+width23} {level23} {start23+width23+edge} {vdd}
+ {start24} {vdd} {start24+edge} {level24} {start24+width24} {level24} {start24+width24+edge} {vdd})

* run length, read back by the control block
vstop stop 0 {start24+width24+edge+window}
rstop stop 0 1meg
rsupply vsupply vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100
vpd pdsrc 0 0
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

* droops from a settled operating point
op
set tstop = "$&v(stop)"
save v(vsupply) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3)
tran 20n $tstop 0 50n
let supply = v(vsupply)
let src0 = i(vsrc0)
let src1 = i(vsrc1)
let src2 = i(vsrc2)
let src3 = i(vsrc3)
let snk0 = i(vsnk0)
let snk1 = i(vsnk1)
let snk2 = i(vsnk2)
let snk3 = i(vsnk3)
linearize supply src0 src1 src2 src3 snk0 snk1 snk2 snk3
wrdata droop.dat supply src0 src1 src2 src3 snk0 snk1 snk2 snk3
.endc
.end
