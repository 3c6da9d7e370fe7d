* Leeward-Bias model parameters, regulation loop and bank
.param code=16
.param vdd=1.8
.param vhalf=0.6
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* loop without the divider, whose output is forced here
xselfbias vdd vss pd vbp vbn leeward_selfbias
xota vdd vss pd rtop vhalf vbp gp leeward_ota
xrref rtop vss trim0 trim1 trim2 trim3 trim4 leeward_rref
* every output enabled
xbank vdd vss pd vbn gp rbank src0 src1 src2 src3 snk0 snk1 snk2 snk3
+ vdd vdd vdd vdd vdd vdd vdd vdd leeward_bank
vsense rbank rtop 0

* supplies and pins, trim levels follow the supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0
vhalfsrc vhalf 0 {vhalf}
vpd pdsrc 0 0
rpd pdsrc pd 1k
btrim0 trim0 0 v = {bit0} * v(vsupply)
btrim1 trim1 0 v = {bit1} * v(vsupply)
btrim2 trim2 0 v = {bit2} * v(vsupply)
btrim3 trim3 0 v = {bit3} * v(vsupply)
btrim4 trim4 0 v = {bit4} * v(vsupply)

* outputs held at mid-rail, or shifted by vshift
vsrc0 src0 mid 0
vsrc1 src1 mid 0
vsrc2 src2 mid 0
vsrc3 src3 mid 0
vsnk0 mid snk0 0
vsnk1 mid snk1 0
vsnk2 mid snk2 0
vsnk3 mid snk3 0
vshift shift 0 0
bmid mid 0 v = v(vsupply) / 2 + v(shift)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one row per supply and output shift
setplot new
set table = $curplot
let run = vector(5)
let supply = vector(5) * 0
let shift = vector(5) * 0
let offset = vector(5) * 0
let iref = vector(5) * 0
let ivdd = vector(5) * 0
let src0 = vector(5) * 0
let src1 = vector(5) * 0
let src2 = vector(5) * 0
let src3 = vector(5) * 0
let snk0 = vector(5) * 0
let snk1 = vector(5) * 0
let snk2 = vector(5) * 0
let snk3 = vector(5) * 0

* Rows 0 to 2 step the supply, rows 3 and 4 move the outputs at the middle
* supply. A list variable is indexed from 1.
set supplies = ( 1.62 1.8 1.98 1.8 1.8 )
set shifts = ( 0 0 0 -0.2 0.2 )
let row = 0
foreach value $supplies
  set index = "$&row"
  let position = row + 1
  set position = "$&position"
  set moved = $shifts[$position]
  alter vsupply dc = $value
  alter vshift dc = $moved
  op
  let {$table}.supply[$index] = $value
  let {$table}.shift[$index] = $moved
  let {$table}.offset[$index] = v(rtop) - v(vhalf)
  let {$table}.iref[$index] = i(vsense)
  let {$table}.ivdd[$index] = -i(vsupply)
  let {$table}.src0[$index] = i(vsrc0)
  let {$table}.src1[$index] = i(vsrc1)
  let {$table}.src2[$index] = i(vsrc2)
  let {$table}.src3[$index] = i(vsrc3)
  let {$table}.snk0[$index] = i(vsnk0)
  let {$table}.snk1[$index] = i(vsnk1)
  let {$table}.snk2[$index] = i(vsnk2)
  let {$table}.snk3[$index] = i(vsnk3)
  destroy
  setplot $table
  let row = row + 1
end

setplot $table
wrdata model_loop.dat supply shift offset iref ivdd src0 src1 src2 src3 snk0 snk1 snk2 snk3
.endc
.end
