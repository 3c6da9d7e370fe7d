* Leeward-Bias trim sweep at 27 C and 1.8 V
.include spice/leeward_bias.spice
.include spice/leeward_loads.spice

* every output enabled
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ vdd vdd vdd vdd vdd vdd vdd vdd src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias_loaded

* supplies and pins
vsupply vsupply 0 1.8
rsupply vsupply vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 100
vpd pd 0 0

* trim code, set by the control loop
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 0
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
vmid mid 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The corner header sets its own .temp, and a .options temp line
* does not override it, so the trim temperature is set here.
option temp=27

* table plot, code is its scale
setplot new
set sweep = $curplot
let code = vector(32) * 0 - 1
let src0 = vector(32) * 0
let src1 = vector(32) * 0
let src2 = vector(32) * 0
let src3 = vector(32) * 0
let snk0 = vector(32) * 0
let snk1 = vector(32) * 0
let snk2 = vector(32) * 0
let snk3 = vector(32) * 0

* The code of a row is written only after its operating point,
* so a row that never ran reads back as code -1.
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vtrim0 dc = 1.8 * (floor($value / 1) % 2)
  alter vtrim1 dc = 1.8 * (floor($value / 2) % 2)
  alter vtrim2 dc = 1.8 * (floor($value / 4) % 2)
  alter vtrim3 dc = 1.8 * (floor($value / 8) % 2)
  alter vtrim4 dc = 1.8 * (floor($value / 16) % 2)
  op
  let {$sweep}.src0[$value] = i(vsrc0)
  let {$sweep}.src1[$value] = i(vsrc1)
  let {$sweep}.src2[$value] = i(vsrc2)
  let {$sweep}.src3[$value] = i(vsrc3)
  let {$sweep}.snk0[$value] = i(vsnk0)
  let {$sweep}.snk1[$value] = i(vsnk1)
  let {$sweep}.snk2[$value] = i(vsnk2)
  let {$sweep}.snk3[$value] = i(vsnk3)
  let {$sweep}.code[$value] = $value
  destroy
end

setplot $sweep
wrdata trim_sweep.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3
.endc
.end
