* Leeward-Bias mid-rail outputs over enable patterns
.param vdd=1.8
.param vref=1.2
.param code=16
.include spice/leeward_bias.spice
.include spice/leeward_loads.spice

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 pd
+ en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias_loaded

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100
vpd pdsrc 0 0
rpd pdsrc pd 1k

* trim pins at the fixed code
vtrim0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

* enable pins at the supply when set
vbit0 bit0 0 1
vbit1 bit1 0 1
vbit2 bit2 0 1
vbit3 bit3 0 1
vbit4 bit4 0 1
vbit5 bit5 0 1
vbit6 bit6 0 1
vbit7 bit7 0 1
benable0 e0 0 v = {vdd} * v(bit0)
benable1 e1 0 v = {vdd} * v(bit1)
benable2 e2 0 v = {vdd} * v(bit2)
benable3 e3 0 v = {vdd} * v(bit3)
benable4 e4 0 v = {vdd} * v(bit4)
benable5 e5 0 v = {vdd} * v(bit5)
benable6 e6 0 v = {vdd} * v(bit6)
benable7 e7 0 v = {vdd} * v(bit7)
renable0 e0 en_src0 1k
renable1 e1 en_src1 1k
renable2 e2 en_src2 1k
renable3 e3 en_src3 1k
renable4 e4 en_snk0 1k
renable5 e5 en_snk1 1k
renable6 e6 en_snk2 1k
renable7 e7 en_snk3 1k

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

* table plot, pattern is its scale
setplot new
set table = $curplot
let pattern = vector(13) * 0 - 1
let src0 = vector(13) * 0
let src1 = vector(13) * 0
let src2 = vector(13) * 0
let src3 = vector(13) * 0
let snk0 = vector(13) * 0
let snk1 = vector(13) * 0
let snk2 = vector(13) * 0
let snk3 = vector(13) * 0
let supply = vector(13) * 0

* Bit k of a pattern enables output k (src0 to src3, then snk0 to snk3).
* A row that never ran keeps pattern -1.
let row = 0
foreach value 255 0 1 2 4 8 16 32 64 128 85 170 15
  alter vbit0 dc = floor($value / 1) % 2
  alter vbit1 dc = floor($value / 2) % 2
  alter vbit2 dc = floor($value / 4) % 2
  alter vbit3 dc = floor($value / 8) % 2
  alter vbit4 dc = floor($value / 16) % 2
  alter vbit5 dc = floor($value / 32) % 2
  alter vbit6 dc = floor($value / 64) % 2
  alter vbit7 dc = floor($value / 128) % 2
  op
  let {$table}.src0[{$table}.row] = i(vsrc0)
  let {$table}.src1[{$table}.row] = i(vsrc1)
  let {$table}.src2[{$table}.row] = i(vsrc2)
  let {$table}.src3[{$table}.row] = i(vsrc3)
  let {$table}.snk0[{$table}.row] = i(vsnk0)
  let {$table}.snk1[{$table}.row] = i(vsnk1)
  let {$table}.snk2[{$table}.row] = i(vsnk2)
  let {$table}.snk3[{$table}.row] = i(vsnk3)
  let {$table}.supply[{$table}.row] = -i(vsupply)
  let {$table}.pattern[{$table}.row] = $value
  let {$table}.row = {$table}.row + 1
  destroy
end

setplot $table
wrdata model_enables.dat src0 src1 src2 src3 snk0 snk1 snk2 snk3 supply
.endc
.end
