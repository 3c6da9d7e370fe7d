* Leeward-Bias drift over temperature after the 27 C trim
.param code=19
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

* The supply stays at the trim's 1.8 V on every process corner.
vsupply vsupply 0 1.8
rsupply vsupply vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtrim0 t0 0 {1.8*bit0}
vtrim1 t1 0 {1.8*bit1}
vtrim2 t2 0 {1.8*bit2}
vtrim3 t3 0 {1.8*bit3}
vtrim4 t4 0 {1.8*bit4}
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

* table plot, temperature is its scale
setplot new
set table = $curplot
let temperature = vector(11) * 0 - 999
let src0 = vector(11) * 0
let src1 = vector(11) * 0
let src2 = vector(11) * 0
let src3 = vector(11) * 0
let snk0 = vector(11) * 0
let snk1 = vector(11) * 0
let snk2 = vector(11) * 0
let snk3 = vector(11) * 0

* The corner header sets its own .temp, so each step sets the temperature
* here. A row that never ran keeps temperature -999.
let row = 0
foreach value -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  set index = "$&row"
  option temp=$value
  op
  let {$table}.src0[$index] = i(vsrc0)
  let {$table}.src1[$index] = i(vsrc1)
  let {$table}.src2[$index] = i(vsrc2)
  let {$table}.src3[$index] = i(vsrc3)
  let {$table}.snk0[$index] = i(vsnk0)
  let {$table}.snk1[$index] = i(vsnk1)
  let {$table}.snk2[$index] = i(vsnk2)
  let {$table}.snk3[$index] = i(vsnk3)
  let {$table}.temperature[$index] = $value
  destroy
  setplot $table
  let row = row + 1
end

setplot $table
wrdata drift.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3
.endc
.end
