* Leeward-Bias reference ladder alone, resistance at all 32 trim codes
.param vdd=1.8

xrref rtop vss trim0 trim1 trim2 trim3 trim4 leeward_rref

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
vground vss 0 0

* reference branch current into the top of the ladder
iref 0 rtop 10u

* trim pins, each driven to 0 or vdd by the control loop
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

.control
set num_threads=1

* read the supply once, so the trim drivers swing to it
op
let high = v(vdd)
set high = "$&high"

* table plot, code is its index
setplot new
set table = $curplot
let r_kohm = vector(32) * 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vtrim0 dc = $high * (floor($code / 1) % 2)
  alter vtrim1 dc = $high * (floor($code / 2) % 2)
  alter vtrim2 dc = $high * (floor($code / 4) % 2)
  alter vtrim3 dc = $high * (floor($code / 8) % 2)
  alter vtrim4 dc = $high * (floor($code / 16) % 2)
  op
  let {$table}.r_kohm[$code] = v(rtop) / 10u / 1k
  destroy
end

* ratios of neighbouring codes, which are the current's steps
setplot $table
let step_pct = (r_kohm[0,30] / r_kohm[1,31] - 1) * 100
let r0_kohm = r_kohm[0]
let r16_kohm = r_kohm[16]
let r31_kohm = r_kohm[31]
let span = r_kohm[0] / r_kohm[31]
let step_max_pct = vecmax(step_pct)
let step_min_pct = vecmin(step_pct)
echo "r0_kohm = $&r0_kohm"
echo "r16_kohm = $&r16_kohm"
echo "r31_kohm = $&r31_kohm"
echo "span = $&span"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
