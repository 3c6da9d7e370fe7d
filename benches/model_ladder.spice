* Leeward-Bias model parameters, trim ladder at every code
.param vgate=1.8
.param vforce=0.6

xrref rtop vss trim0 trim1 trim2 trim3 trim4 leeward_rref

* top forced at the loop's voltage, gates at the supply
vforce rtop 0 {vforce}
vground vss 0 0
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
btrim0 trim0 0 v = {vgate} * v(bit0)
btrim1 trim1 0 v = {vgate} * v(bit1)
btrim2 trim2 0 v = {vgate} * v(bit2)
btrim3 trim3 0 v = {vgate} * v(bit3)
btrim4 trim4 0 v = {vgate} * v(bit4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* table plot, code is its scale
setplot new
set table = $curplot
let code = vector(32) * 0 - 1
let resistance = vector(32) * 0

* A row that never ran keeps code -1.
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vbit0 dc = floor($value / 1) % 2
  alter vbit1 dc = floor($value / 2) % 2
  alter vbit2 dc = floor($value / 4) % 2
  alter vbit3 dc = floor($value / 8) % 2
  alter vbit4 dc = floor($value / 16) % 2
  op
  let {$table}.resistance[$value] = v(rtop) / (-i(vforce))
  let {$table}.code[$value] = $value
  destroy
end

setplot $table
wrdata model_ladder.dat resistance
.endc
.end
