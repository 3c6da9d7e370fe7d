# Design failures

Each entry is a failure met while the circuit or its testbenches were built, with its cause and the fix. Figures are from schematic runs of the named bench.

## Output bank

### Mirror units pushed deep into saturation
The first `vcp` replica diode (MPCR, pfet_01v8_lvt W = 0.5 um, L = 2 um) was so dense that it set VSD(MP) near 0.52 V at tt (`compliance`, first operating point, margin 0.36 V). That leaves the source cascodes too little headroom near VDD - 0.45 V. The diode was widened until VSD(MP) came near VDSAT + 100 mV.

### Source compliance missed at ff_hot, 1.31 %
With pfet_01v8 units of W = 40 um, L = 4 um and LVT cascodes of W = 20 um, L = 0.5 um, the source outputs lost 1.31 % at VDD - 0.45 V at ff_hot (`compliance`, first attempt on the limit). The cascode ran out of VSD there, because VSD(MP) rose from 0.27 V at ss_cold to 0.39 V at ff_hot. The mirror unit was made wider (W/L = 20), the cascode longer and wider (W = 80 um, L = 1 um), and the replica diode was given the cascode's own length (L = 1 um) so that its threshold tracks the cascode's. The spread of the unit's margin over the three corners fell from 85 mV to about 40 mV, and the worst source deviation is now 0.54 % at ff_hot.

### Matching missed, 0.567 %
With 180 um² PMOS units (W = 60 um, L = 3 um) and 100 um² NMOS units, the mean spread of 30 mismatch samples at tt was 0.567 % against the 0.5 % limit (`signoff run`, first full run). The wide PMOS unit runs near weak inversion (gm/I about 11 /V), which raises its current error per mV of threshold. Both units were doubled in area, to W = 80 um, L = 4 um (PMOS) and W = 30 um, L = 7 um (NMOS), with the quarter and replica devices scaled to match. The spread fell to 0.416 % (`signoff sim ... matching --corner tt`). The larger gate load on `gp` lowered the phase margin from 77 to 64 degrees at ff_hot, which is still inside the 55 degree limit.

### Filter too slow after wake-up (first attempt at psrr_stretch)
The first filtered gate lines (R_f about 180 kohm in 8 segments, NMOS bypass switches of W = 0.42 um gated by the start-up node st and by pd) cut the 100 kHz ripple at ss_cold from 0.85 % to 0.53 % (`python3 -m leeward.bench psrr --corner ss_cold`, schematic), which is the first recorded attempt at the stretch row. Wake-up at ss_cold then took 18.3 us (`wakeup`, schematic). The start-up node is high for only about 0.5 us, while the OTA is still slewing `gp`, so `gpf` was left 0.18 V and `vgnf` 0.33 V from their source lines and settled through R_f·C_f of about 1.9 us. The bypass was given its own control node that is set while pd is high or st is high and is released slowly once the loop current flows (see below), and the filter was slowed to about 55 kHz (12 segments, about 300 kohm). That second attempt meets the stretch row: 0.45 % at ss_cold on the extracted bank (`.ci/run` of 2026-12-25).

### gpf offset at ff_hot from clamp leakage
With 300 kohm in the filter, the pd clamp on `gpf` (pfet_01v8, W = 1 um, L = 0.15 um, gate at VDD) leaked about 8 nA at 85 C and held `gpf` 2.3 mV above `gp`, so the sources read 1 % below the reference branch (`wakeup` operating point at ff_hot, schematic). The clamp is now pfet_01v8_hvt with W = 0.42 um and L = 1 um, and the offset is gone.

### No operating point at ss with a 20 um release device
A release device of nfet_01v8 W = 0.42 um, L = 20 um made the trim sweep's operating point fail with NaN on every node at the ss corner (`trim_sweep`, ss_cold header), while L = 8 um converged. The release current is now set by a stack of three L = 8 um devices.

### NMOS bypass too weak at ff_hot and at ss_cold
An NMOS switch alone could not pass `gp` at ff_hot (0.94 V, gate at about 1.4 V), and at ss_cold it could not pull `vgnf` back to `vgn` once the slow control node had fallen to about 1.3 V, so start-up took 17 us at ff_hot and wake-up 21.7 us at ss_cold (`startup`, `wakeup`, schematic). Each bypass is now a transmission gate, and the slow node `hold` drives it through two inverters, so the switch gates swing rail to rail until `hold` crosses mid-supply.

### Bypass released before the loop current flowed
With the release stack gated by vbn alone, `hold` started to fall as soon as pd fell, and at ff_hot the bypass opened during the first overshoot of the loop, leaving `gpf` 0.1 V off (`wakeup` at ff_hot, 18.7 us, schematic). The top device of the stack is now gated by `vgn`, so the release starts only once the loop current flows, and the capacitor on `hold` goes to VDD so that `hold` rises with the supply on a ramp.

### Isolation peak over 1 %
With 1.7 pF on each cascode line, a 1 ns edge on `snk0` gave a 1.1 ns spike of 1.15 % on the other sinks (`isolation` at tt, schematic), through the cascode's gate-drain capacitance onto `vcn`. Doubling the decoupling gave 0.57 % and tripling it (MCCP and MCCN at 600 um2 each) gives 0.36 %. Wake-up at ss_cold grew from 7.0 us to 13.7 us with the larger capacitor on `vcp`, which the slow-release bypass above brought back to 7.7 us.

## Drawn bank

### Output tracks coupled to each other (isolation, second attempt)
The first layout ran the output tracks of each bank side by side at close pitch. Extraction gave 19 fF from `rtop` to `src0` and between neighbouring sources, and 13 fF between neighbouring sinks. A 1 ns, 0.6 V edge on `src0` then drove 123 % of the neighbour's current for a nanosecond (`isolation` at tt, extracted), and the loop's ripple on `rtop` reached `src0` at 10 MHz, 2.3 % of the current at ss_cold (`ripple_ac`, extracted). Counting the larger cascode decoupling above as the first attempt at `isolation_peak`, the second attempt put rail shield tracks between the output tracks and shortened each track to its own columns, which brought every output-to-output coupling under 0.4 fF and the peak to 2.5 to 2.9 %.

### Supply ripple through the shields
With those shields on vdd in the PMOS bank, every source output and `rtop` had about 60 fF to vdd, so 20 mV on VDD drove 1.2 % of the current into the outputs near 10 MHz (`ripple_ac`, extracted, all three corners) against the 1 % of `ripple_band`. The shields around the output tracks were moved to vss, with a grounded local-interconnect floor under the PMOS output channel, which left every output under 10 fF to vdd and the worst ripple below 10 MHz at 0.73 % (ss_cold, extracted).

### Isolation peak still over 1 % (third attempt)
The same change was the third attempt at `isolation_peak`: the sinks now leave the bank in an order that no drain stub crosses, which took the sink-to-sink coupling under 0.1 fF. The peak fell to 1.9 to 2.25 % (`python3 -m leeward.bench isolation --extracted`, tt, ss_cold and ff_hot), and it lasts about a nanosecond, while the edge itself rises. What remains couples through each output's own cascode (about 7 fF from the output to its cascode source and 5 fF to `vcp`), which the cascode cell sets. One femtofarad between two outputs is already 6 % of 10 uA at 0.6 V/ns, so the row is left open with its best figure in `signoff/pending`. The deviation 1 us after the edge, which the filtered lines and the decoupled cascode lines govern, is 0.05 % at worst against its 0.1 % row.

### Isolation peak through the inner nodes (fourth attempt)
Adding capacitance to `vcp` made the source peak worse, not better: with 3 pF and 6 pF of ideal capacitance added to the extracted bank the peak rose from 2.11 % to 2.60 % and 2.75 % (`isolation` at tt, extracted). The kick on `vcp` lowers the other sources, while a larger coupling raised them and set the figure. Each inner node (the mirror drain under its cascode) ran beside its neighbour over the whole array, 17.8 fF from `p1` to `p2`, and `p1` moves by about 16 mV with its own output. Each output track also crossed the m1 risers and m3 joins of every other unit's inner node, about 0.22 fF from `src0` to each, and an inner node passes such charge to its own output within the edge. The sinks had the same crossings at 0.07 to 0.09 fF. Note also that the `vcp` decoupling gave only about 1.6 pF because it is a pfet_01v8 in depletion, so the line held 2.4 to 2.7 pF in all.

The inner tracks now alternate with rail shields, every riser crosses the output channel on li under a grounded m1 screen, the inner nodes of the two halves are joined beyond the last unit column between rail shields on m3, and the sink output links run between columns over the column screens. Output-to-inner coupling fell below 5 aF and the peak to 1.38 to 1.47 % on the sources, now set by the `vcp` kick alone, and 0.51 to 0.55 % on the sinks. The `vcp` decoupling MCCP was then made pfet_01v8_lvt, 960 um2 at L = 2 um, which is inverted at every corner and gives `vcp` 7.4 pF. The peak is 0.45 to 0.48 % on the sources and 0.51 to 0.55 % on the sinks (`python3 -m leeward.bench isolation --extracted`, tt, ss_cold and ff_hot), and at most 0.60 % at the crossings. The bank grew from 36774 um2 to 40224 um2.

## Supply droops

### Filtered lines lag after a droop
With the bypass closed only in power-down and during start-up, a droop of vdd that keeps the block alive left `gpf` and `vgnf` up to 0.5 V from their source lines once vdd returned, and the outputs took 23.5 us at tt (0.9 V for 10 us), 21.6 us at ss_cold and 21.2 us at ff_hot (1.2 V and 0.9 V for 10 us) and 25.0 us at 85 C with res high to come back within 1 % (`python3 -m leeward.bench droop --extracted`). A detector now closes the bypass, see below.

### One pull-up for both comparators
The first detector joined the two comparator outputs through an NMOS with its gate at vdd and drove one pull-up into `hold`. A tripping comparator then had to overcome the other comparator's source as well, so its output fell only to about 0.8 V, `hold` did not pass mid-supply, and recovery was still 14 to 15 us at 1.35 V for 10 us (droop deck with the detector added to the extracted bank, tt and ss_cold). Each comparator now has its own switch into `hold`.

### Lag left below the comparator threshold
With the four comparators alone, recovery at ss_cold reached 18.0 us after a droop to 1.45 V for 3 us. The loop returns out of regulation (`rtop` near 1.5 V for about half a microsecond) and slews `gp` back by about 0.17 V, which leaves `gpf` about 70 mV behind, under the comparator's threshold. One percent of the output is only about 0.5 mV on `gpf` at ss_cold, so the filter needs about 17 us to settle from there. Two series NMOS on `rtop` now pull the same comparator node when the loop has lost regulation, and the worst recovery at ss_cold fell to 3.3 us.

### Supply spikes closed the bypass
A pull-up switch of W = 0.42 um, L = 1 um fed from vdd closed the bypass after a single 0.3 V, 20 ns step of vdd at ff_hot, because the loop leaves regulation for about 0.1 us after such a step and the `rtop` devices trip. The switches are now fed through a limiter on `gpf` of about 0.6 uA, so `hold` needs about 0.4 us of a tripped comparator to pass mid-supply. Steps of 0.3 V up or down and 0.5 V down lasting up to 100 ns now leave `hold` under 0.4 V at ss_cold and ff_hot, and the droop recovery is unchanged.

## Matching margin

### Matching margin too thin to stand on another draw
The row's 30-sample mean was 0.453 % on the extracted bank against 0.5 %, and 100 draws gave 0.4655 % with a per-sample standard deviation of 0.172 % (`signoff sim signoff/leeward_bias.toml matching --corner tt --samples 100`). The PMOS units carried about two thirds of the variance (0.43 % per unit against 0.31 % for the NMOS units, gm/I 13.2 /V and 13.4 /V at tt). More PMOS gate area at the same W/L loads `gp`, the loop's own node, and a PMOS unit of W = 80 um, L = 5 um with an NMOS unit of L = 9 um cost 4.5 degrees of phase margin at ss_cold with low passives (57.4 deg, extracted wiring with the new sizes). The PMOS unit was therefore made longer and narrower (W = 64 um, L = 6 um, gm/I 10.8 /V), which lowers its spread to about 0.32 % at nearly the same gate load, and the NMOS unit was only lengthened (W = 30 um, L = 9 um). Each replica keeps its ratio to a unit (MPI, at minimum width, takes L = 7.5 um). 300 draws then gave 0.3503 % extracted and 0.3335 % on the schematic.

### Wider array raised the isolation peak
The first layout of the larger units (PMOS pitch 14 um, NMOS pitch 20 um) raised the coupling between neighbouring inner tracks from 17.8 to 24.6 fF, and the isolation peak, then still open, rose from 2.26 % to 2.44 % at ss_cold (`python3 -m leeward.bench isolation --extracted`). The rail shields between the inner tracks (fourth isolation attempt above) removed that path, and the larger units were drawn on that layout.

### Phase margin eaten by the larger units and the detector
With the larger units and the droop detector together, the phase margin at ss_cold with low passives fell from 61.9 to 55.4 degrees, and at ff_hot from 70.1 to 62.5 degrees (`python3 -m leeward.bench stability --extracted`). The wider array and the detector's `rtop` riser raised the wiring on `rtop` from 80 fF to 119 fF, which lowers the `rtop` pole, and the two detector gates on `rtop` cost another 1.2 degrees (scratch runs of the extracted netlist with those capacitances removed gave 64.2 degrees). The OTA's nulling resistor was lengthened from L = 14 um to L = 20 um (about 3.4 to 4.8 kOhm), which moves the zero of the Miller network down towards the loop's crossover. The phase margin is now at least 66.2 degrees at every corner and crossing, with the loop's unity-gain frequency between 2.4 and 5.3 MHz.

## Drift over temperature

### Drift stretch row missed at ss_cold
With both divider legs built from the same long unit, the outputs fell by about 0.038 % per kelvin after the 27 C, 1.8 V trim, so they were 2.1 % high at -40 C and 2.7 % low at 85 C at tt, a span of 4.7 % on every process corner (`drift` bench, extracted bank). At ss_cold the hot end reached 3.26 % against the 3 % stretch row. The cause is the ladder's own coefficient, which the divider's equal legs did not offset. Operating points of single units at tt in the model library that every bench loads (`libs.tech/combined`) read:

| Unit | −40 C | 27 C | 85 C | Mean coefficient |
|---|---|---|---|---|
| ladder unit, W = 1.41 um, L = 2.8 um | 902.7 Ohm | 922.8 Ohm | 946.3 Ohm | +0.038 %/K |
| divider long unit, W = 1.41 um, L = 127.7 um | 28 848 Ohm | 29 688 Ohm | 30 677 Ohm | +0.049 %/K |
| divider short unit, W = 0.69 um, L = 0.5 um | 751.2 Ohm | 761.2 Ohm | 773.0 Ohm | +0.023 %/K |

These come from `benches/blocks/res_units.spice` with the tt header. In that library the res_high_po contact head is a plain resistor with no temperature coefficient (the head's tc1 and tc2 are commented out of its model), so a unit's coefficient is the body's scaled by the body's share of the unit. The long unit is nearly all body, the ladder unit about three quarters body and the short unit about half. The first attempt made the divider's upper leg of 156 short units and kept four long units below, with L = 127.7 um so that both legs are equal at 27 C. `vhalf` then rises by half the difference of the two legs' coefficients, about 0.013 % per kelvin, which offsets a third of the ladder's 0.038 %. The span fell to 3.1 % and the worst output to 1.88 % at ff_hot (`python3 -m leeward.bench drift --extracted`, all three corners). The ratio at tt stays 0.50002 and the trim range is unchanged (code 0 7.834 uA, code 31 12.441 uA).

The kit's other ngspice library (`libs.tech/ngspice/sky130.lib.spice`, built on the model in `libs.ref`) gives the head its own coefficients, tc1 = −4.3e-4 and tc2 = 12e-6 per kelvin about 30 C, with the square term dominant. There the short unit reads 779.5, 753.5 and 769.6 Ohm at −40, 27 and 85 C and the ladder unit 906.4, 906.6 and 932.1 Ohm. An operating point of the divider and the ladder alone (code 18, 0.6 V held across the ladder, current taken as vhalf over R) moves the current by −3.1 % at −40 C and −2.2 % at 85 C against 27 C in that library, where the loaded library gives +1.5 % and −1.7 %. The divider's offset therefore holds only for the library that the benches load. With the other one it turns the wrong way below room temperature, and the drift row would be missed at −40 C. The two libraries of the kit disagree on the head, and the drift figures are given for the one that sign-off uses.

## Testbenches

### Supply expressions substituted without brackets
The first bank-alone compliance deck wrote its bus voltage as `{vdd-0.45}*v(srcfrac)`, which ngspice expanded to `1.8-0.45*v(srcfrac)`, so the source sweep ran from 1.8 V down to 1.35 V and the outputs read 100 % off. The expression is now `({vdd}-0.45)*v(srcfrac)`.

### Slow compliance sweeps
Every point of the compliance DC sweeps needs ngspice's gmin stepping, with the first circuit as well as the completed one, so a sweep of 201 points took about 3 minutes on the schematic and over 5 minutes with the extracted bank. Neither `rshunt` nor a larger `itl2` removed the stepping. The sweeps now take 101 points (18 mV steps at 1.8 V), which the measurement interpolates at the range ends.


### Model loop rows shifted by one
The first loop deck of the model bench read its output shifts from an ngspice list variable with a 0-based index, but such lists count from 1, so the rows meant for −0.2 V and +0.2 V ran at 0 V and −0.2 V (seen in `model_loop.dat` at tt). The deck now indexes the list with the row number plus one, and the fit checks that it finds exactly one row at each shift.

### Trim code wrong in the start-up bench
The start-up bench drives the trim pins from B-sources that follow VDD. Their bit expressions were written inline in braces, and ngspice substituted them without parentheses, so the pins reached 16 V and the bench ran at code 31. The bits are now `.param` values (bit0 to bit4) that each bench multiplies.

### Output currents rang with trapezoidal integration
The wake-up bench showed every sink output alternating by about 1 % from one time step to the next, so it never settled. This is trapezoidal ringing on the current of the PMOS diode loads, not circuit behaviour. Every transient bench now uses `.options method=gear`, after which the outputs settle exactly onto the operating point.

### Loop gain read 2 % high
A zero-ohm resistor placed in series with the Tian probe is not a short in ngspice, so the check circuit read a loop gain of 92.9 where 90.9 was expected. The probe is now placed with no series element, and the same check reads 90.90.

## Output enables

### Pass switch leaked 93 nA with its pin at VDD
The first source pass switch that kept its drop near 10 mV was a pfet_01v8_lvt of W = 8 um, L = 0.5 um. Disabled at ff_hot with its pin pulled to VDD, its gate and source both sit at VDD, and it carried 93 nA from the pin into the dump (a toggle transient of the first cut at ff_hot, schematic, run before the `enables` bench was written). A pfet_01v8 of the same size leaks 4 pA there, but it needs 1.29 V of VSG for 10 uA at ss_cold, so with the pin near 0 V the cascode's drain would sit above VDD − 0.45 V and the stack would leave saturation. The switch stays LVT and is longer. L = 2 um (W = 16 um) leaked 4.6 nA, and the final W = 8 um, L = 1.5 um leaks 3.7 nA at ff_hot with a drop of 44 mV at the top of the range at ss_cold.

### Driver of L = 20 um stops the simulator at ss_cold
A driver NMOS of W = 0.42 um, L = 20 um made ngspice stop at the ss corner at −40 C, because the kit's model bin for that size gives a negative Pclm there and BSIM4 treats it as fatal. The long pull-downs are L = 15 um.

### Gate ramps far outside 100 to 300 ns
With L = 20 um for every slow device, the source drivers' rising edges took 1.66 us and the sink drivers' 1.16 us, while the falling edges took 250 to 700 ns, because the series PMOS stack is far weaker than the single NMOS and the NAND's series NMOS weaker than its PMOS (the same toggle transient at tt). Each pull-up and pull-down now has its own length, chosen from the ramp it must give.

### Supply ripple on the source outputs at 10 MHz
The first steering cell with the larger pass switch (W = 16 um, L = 2 um) and PMOS ramp capacitors to VDD raised the worst ripple below 10 MHz from 0.45 % to 0.78 %, at 10 MHz on the sources (`ripple_ac` at tt, schematic). The enables were not the path, because tying them to a quiet 1.8 V changed nothing. Moving the capacitors to vss alone gave 0.75 %, and shrinking the pass switch to W = 8 um, L = 1.5 um brought the worst figure back to 0.454 % near 0.8 MHz. At 10 MHz, though, src0 still read 0.45 % against 0.21 % before the enables, and the extracted bank read 0.76 % at ff_hot against 0.60 % before (`signoff run signoff/leeward_bias.toml` on the drawn steering column). Replacing the pass switch with a short brought 10 MHz back to 0.21 %, and giving it a quiet body brought it to 0.24 %, so the switch's channel and junctions in the N-well on VDD were the path. Each source pass switch now sits in its own well, fed from VDD through a long PMOS (about 1 MOhm) and held by 0.4 pF to vss, which gives 0.24 % at 10 MHz at tt on the schematic.

### One filtered well shared by the four sources
The first filtered well was one node for all four source pass switches. A switched output's edges then reached the others through the well, and the peak deviation at an enable edge rose from 0.065 % to 0.26 % (`enables` at tt, schematic). Each source cell now has its own well and filter, and the figure is back at 0.065 %.

### Source gate ramps too slow after the capacitors moved to vss
An NMOS capacitor is inverted only near the top of the swing, so the source drivers' rising edges stretched to 459 ns at ss_cold (`enables` at ss_cold, schematic). The series pull-ups went from L = 2.5 um to L = 1.7 um and the dump gate's capacitor from L = 10 um to 8 um, which gives 144 to 275 ns over the three corners.

### Gate ramps over 300 ns on the extracted bank
With the drawn column the wiring on the gate lines stretched the slowest rising ramp at ss_cold from 275 ns (schematic) to 302 ns (`enables` at ss_cold, extracted). The source pull-ups went from L = 1.7 um to 1.5 um and the sink pull-ups from 3 um to 2.6 um.

### Steering column too large
The first drawn column placed every cell in its own rings, with the long drivers lying flat, and grew the bank from 47 772 um2 to 75 566 um2 and 27 um taller (`leeward_bank.area_um2`). It was redrawn as eight slices on shared wells and tap strips, with the long drivers upright, so the bank keeps its height of 148.8 um.

### Swapped enable lines stopped the bench instead of failing its row
With the planted fault that swaps en_src0 and en_src1 at the top level, the `enables` bench stopped with an error, because src0's gate lines never moved and src1, its live neighbour in the off-current sweep, was disabled. A fault must fail its row, not stop the bench (first `signoff run` with the fault, 2026-12-26). A gate line that does not complete its ramp within 2 us now counts as a ramp of 2 us and fails the ramp row, and the liveness of the loop during the sweep is taken from src2 and snk2. The fault now reads 100 % on the row for each output with only its own enable high.

### Enable bench started from the disabled state
ngspice takes a transient's operating point from the DC values of its sources, not from their PWL values at time zero, so the enable bench first started with both switched outputs disabled and its first edge came before the outputs had settled. The deck now sets the DC values to the transient's starting state and restores them with `alter` after the off-current sweeps, which need the enables low.

### Turn-on time read to the next edge
The turn-on figure first counted the last exit from the 1 % band until the end of the run, so the next disabling edge counted as an exit and an output that settles in 0.3 us read 45 us. The search now ends at the next edge.

## Self-biased reference

### No restart after power-down without the start-up device
An earlier selfbias, with its start-up device removed, still started on a VDD ramp but stayed dead after pd fell (block testbench `benches/blocks/leeward_selfbias.spice`). The start-up device stays, and its sensing inverter is enabled only while pd is low.

### Spurious current after pd edges
The block testbench showed about 0.1 uA decaying over tens of microseconds after each pd edge, which made the block look unsettled. It is the same trapezoidal artefact as above and disappears with `method=gear`.

## Drawn leaves and top level

### Divider's short units under Magic's minimum resistor body
A trial array of 27 short units (res_high_po, W = 0.69 um, L = 0.5 um) gave 27 errors of "xhrpoly resistor width < 0.35 (P+ poly.1a)" in Magic's full rules, while KLayout's deck was clean. Magic draws the body 0.16 um shorter than the extracted length, so L = 0.5 um leaves a 0.34 um body. The units are now L = 0.51 um (about 766 Ohm each at tt, 27 C), and `xschem/divider_string.py` types them out so.

### Divider's lower leg too tall for its array
Four units of 127.7 um would have made the divider about 21 um by 151 um. The lower leg is now eight units of 63.64 um, which match the 67 um columns of 13 short units, with each length solved at tt so that the ratio is 0.499995 on the extracted divider (`signoff run signoff/leeward_divider.toml`). The lower leg carries slightly more contact head, which weakens the temperature slope of the ratio by about 2 % (0.0129 %/K against 0.0131 %/K).

### Metal spacing at the divider's top dummy row
The first build of the divider gave 2 errors of met1.3b in Magic: the vhalf via stub was 0.19 um from the dummy row's vss metal, and metal over 3 um wide needs 0.28 um. The dummy row was moved up 0.15 um.

### Ladder pins short of the outline
The first ladder passed sign-off with `rtop` and the trim lines ending 0.125 um inside the outline, because the ring's tap implant sets the outline 0.125 um beyond the diffusion. The top level could not have joined them at the edge. The pins now run out to the implant's edge.

### OTA bench with too small a pass device
The first OTA bench drove a pass device of W = 8 um in 4 fingers, L = 6 um. At ss_cold the small device needed about 1.5 V of gate drive, so the OTA's output sat at 0.1 V with M5 out of saturation, and the gain read 49.1 dB against the 60 dB row (`signoff sim signoff/leeward_ota.toml ota_gain --corner ss_cold --schematic`). The bench now uses the bank's reference unit (W = 64 um in 8 fingers, L = 6 um), and the OTA reads 70.8 dB at ss_cold with its output at 0.34 V (extracted).

### Dummy gate ties at the OTA's load pair
The first OTA build gave 8 errors of met1.2 at the four dummies of the NMOS load cross, where the two rectangles tying each dummy's gate to its strip left notches under 0.14 um. Each tie is now one filled rectangle.

### Miller capacitor edges over the devices
The kit forbids a well, diffusion, poly, li or m1 edge under a capm edge (capm.10), and neither Magic's rules nor KLayout's deck checks it. The Miller capacitor is therefore drawn as 3 by 2 units of 30 um by 27 um (9.850 pF against 9.853 pF in the schematic), and each device group of the OTA lies wholly under one unit, joined to the others on m2. The extraction adds about 448 fF between out and the nulling node, and the gain at 100 kHz fell from 5.03 (schematic) to 4.78 at tt (extracted), against the limit of 4.

### Top-level vias under Magic's own minimum sizes
The first top level gave 469 errors in Magic's own check, of two kinds: met3.6, because every via stack landed on a 0.38 um m3 pad of 0.144 um2 against 0.24 um2, and via4.1, because the shared via4 was painted as its 0.8 um cut, where Magic's via4 is the 1.18 um enclosed contact. The m3 landings are now 0.5 um squares, and `via4` paints a 1.18 um contact under 1.6 um pads of m4 and m5.

### Enable line beside rtop in the left channel
The first extraction of the top-level wiring (`make loads`) put 3.2 fF between `en_src3` and `rtop`, because the enable's line ran 1.8 um beside the rtop riser for about 70 um. A 1.8 V edge on the pin would have put about 6 fC on `rtop`, a step of some 30 mV on the loop's feedback node. The riser now has a vss track on each side, and the largest coupling from any enable onto `rtop` is 0.09 fF.

### Output shields that the bank does not tie to vss
With a vss label on every output shield that the top level carries to the left edge, LVS of the top cell reported vss open at two of them (below `src0` and above `src3`), whose tracks in the bank are not tied to vss (`signoff run signoff/leeward_top.toml --only lvs`). Every shield is now tied to the vss ring at the left edge.

### Wake-up transient stalled with the selfbias extracted
With every leaf extracted the `wakeup` bench at tt took 14.6 minutes instead of about one, because the time step fell to under 0.1 ns from about 2 us after pd fell, while `rtop` was still at 0 V and the OTA slewed `gp` (`python3 -m leeward.bench wakeup --corner tt --extracted --code 18`). Runs with one leaf extracted at a time showed that only the selfbias's extraction did it, and only together with its wiring capacitance. Nodes between devices that are both off at that moment, such as the middle of the detector's rtop-gated stack, carried only numerical noise of microvolts. A current tolerance of 10 pA (`abstol=1e-11`) cured that run but not the same bench under `signoff run`, where the time step collapsed again. A voltage tolerance of 10 uV (`vntol=1e-5`) cures both: the sign-off deck at tt ran in 53 s, and start-up, wake-up and droop gave the same figures to four digits. The start-up, wake-up and droop benches now set both tolerances, and the other transient benches the current tolerance.

### Compliance sweeps of the whole extracted block
With every leaf extracted the `compliance` bench took 23.6 minutes at ss_cold on its own (`python3 -m leeward.bench compliance --corner ss_cold --extracted --code 25`), and the sign-off run repeats it at three corners and on ten mismatch samples. Every point of its dc sweeps took about 1700 Newton iterations, because ngspice fell back to a full operating point from scratch at each one. Neither a larger iteration limit, KLU, `rshunt` nor a looser gmin changed that, and a loop of operating points fared no better. Each side is now swept by a ramp of the pin voltage over 20 ms in a transient, which moves from one point to the next in a few iterations. At tt the ramp agrees with the dc sweep within 0.00065 % at every voltage, and the whole bench takes 22 s. The bank's own compliance bench is swept the same way.

### Enable lines coupled onto the outputs across the left channel
With the top level's wiring in the loads, the `enables` bench read 0.72 % at tt on the toggle peak, against 0.078 % with the bank alone (`python3 -m leeward.bench enables --corner tt --extracted`). Each enable ran 1.2 um above an output from the bank's edge to its line in the left channel, and each line crossed the outputs below it on m3, about 0.03 fF in all for each pair, which a 1 ns edge of 1.8 V turns into 50 nA. Dropping the outputs to m1 under a vss strip on m2 where the lines cross gave 0.48 % at tt and 0.53 % at ff_hot. Stepping each enable 5 um up from its output at the bank's edge, and carrying the output shields to the bank's pins, left about 0.012 fF for each pair and gave 0.28 % at tt, 0.31 % at ff_hot and 0.20 % at ss_cold (same bench, each corner).

### Probes lost with the loaded top level
Once every bench instantiated `leeward_bias_loaded`, whose leaves sit one level down in `xcore`, the start-up device probes of the `startup` and `wakeup` benches named devices that no longer existed, and ngspice stopped on them (first `signoff run` with every leaf drawn). The probes now take their path from one constant in `leeward/probes.py`.
