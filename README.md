# Leeward-Bias

Leeward-Bias is a trimmed bias-current generator for the analog domain of a SKY130 microcontroller. It turns a 1.2 V bench reference into eight 10 uA currents, four sourced from VDD and four sunk to ground, for the ADC, the comparators and the oscillator. A regulation loop forces half of the reference across a trimmable res_high_po resistor, and wide-swing cascode mirrors copy the resulting current to the outputs, so the outputs stay flat over their whole voltage range. The loop keeps supply ripple off the currents up to a few hundred kHz, and above that the output units take their gates from RC-filtered copies of the mirror lines, so switching noise from the CPU beside the block stays off them too.

The datasheet, [doc/datasheet.md](doc/datasheet.md), tells you how to integrate, trim and model the block, with its results over the corners and its plots.

## Block diagram

```
 vref ──► divider ──vhalf 0.6 V──► (−) ota (+) ◄───────────────── rtop ◄──┐
                                       │ out                               │
 selfbias ──vbp──► ota bias            ▼ gp (PMOS mirror gate line)        │
    └──vbn──► bank (bypass release)                                        │
                          ┌──────────────────── bank ────────────────────┐ │
                          │ MP0/MPC0 reference branch ───────────────────┼─┘
                          │ gp ──R_f──► gpf: MP1-4/MPC1-4 ──► src0..src3 │
                          │ MP5/MPC5 ──► MN0/MNC0 (NMOS reference, vgn)  │
                          │ vgn ──R_fn──► vgnf: MN1-4/MNC1-4 ──► snk0..3 │
                          │ filter bypass, held until the loop settles   │
                          │ steering: pass or dump switch per output     │
                          │ vcp and vcn generators, start-up, pd clamps  │
                          └──────────────────────────────────────────────┘
 rref: R_fixed + 5-bit ladder (trim0..trim4) from rtop to vss
 pd powers down every block but the divider
```

The OTA drives the gate line `gp` of every PMOS mirror unit. The reference branch carries the loop current into `rref`, whose top node `rtop` goes back to the OTA's non-inverting input, so in regulation `rtop` equals `vhalf` and the current is 0.6 V over the trimmed resistance. The cascode gates `vcp` and `vcn` come from diode replicas of the cascodes, running denser than the cascodes and stacked on triode replicas of the mirror units, so they track the output current. Both lines are decoupled to their rails inside the bank. Each self-biased block has a start-up device that senses current and is off once the loop runs.

The source units MP1 to MP4 hang on `gpf`, which follows `gp` through about 300 kOhm of res_high_po and is held to VDD by the unit gates and a MOS capacitor, and the sink units MN1 to MN4 hang on `vgnf` in the same way. No DC current flows in either resistor, so accuracy and matching are those of the unfiltered mirror. The filter corner lies near 55 kHz, so ripple between the loop's bandwidth and tens of MHz is divided by the filter. A transmission gate across each resistor is closed while `pd` is high, while the bank start-up runs and while a detector in the bank sees a filtered line 55 to 120 mV or more from its source line or the loop out of regulation, and it is released a few microseconds later. After power-up, wake-up or a droop of VDD the filtered lines therefore start from their source lines instead of settling through the filter's time constant. The detector has only gates on `gpf` and `vgnf`, draws about 0.6 uA, and needs about 0.4 us of a tripped comparator to close the bypass, so a single supply spike does not trip it. A detector in the bank also closes the bypass while a filtered line is more than about 55 to 120 mV from its source line, or while `rtop` stands well above 0.6 V because the loop has lost regulation, so the block also recovers from a supply droop within a few microseconds.

Each output has its own enable. Below each output cascode a pass switch to the pin and a dump switch take turns, driven by crossed gates with slow ramps, so the cascode's drain never floats and every mirror unit and cascode stays on whatever the enables say. Switching an output therefore leaves the shared gate and cascode lines where they are, and the other outputs keep their current. A disabled output's current flows into the dump, so the enables save no power, and `pd` is the power switch. Disable an output before the stage that it biases powers down (see the datasheet).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply |
| vss | supply | 0 V | ground |
| vref | input | 1.2 V | bench reference, loaded by the divider (about 5 uA) |
| trim0..trim4 | input | 0 or vdd | trim code, trim0 is the LSB, code 0 gives the lowest current, static |
| pd | input | 0 or vdd | power-down, active high, every output current off |
| en_src0..en_src3, en_snk0..en_snk3 | input | 0 or vdd | output enable, active high, one for each output, from logic on vdd |
| src0..src3 | output | 0 to vdd − 0.45 V | 10 uA sourced |
| snk0..snk3 | output | 0.45 V to vdd | 10 uA sunk |

## Results

Every figure below comes from the sign-off run that `.ci/run` makes through `make test`, here on a clean clone of 8c6d19d on 2026-12-26 with an empty HOME, which ended every configuration with SIGNOFF PASS in 47 minutes on 8 cores. The commits after it change only documents and the list of open items, `signoff/pending`. `signoff/leeward_bias.toml` simulates all five leaves as their extracted layouts (capacitance only) and the wiring between them as the loads that `make loads` extracted from the drawn top cell (`spice/leeward_loads.spice`), and `signoff/leeward_top.toml` runs the ripple and isolation rows again on the whole block extracted flat. Every figure is therefore tagged extracted, and the model rows compare the Verilog-A model with that circuit. Accuracy is taken after trim, and matching before trim. The margin is the distance to the limit as a share of the limit. The datasheet gives minimum, typical and maximum over the corners.

| Row | Limit | Worst figure | Margin | Where | Source |
|---|---|---|---|---|---|
| accuracy_typ | at most 3 % | 0.15 % | 95 % | tt, 27 C, 1.8 V | extracted |
| accuracy | at most 3 % | 0.47 % | 84 % | ff, 27 C, 1.98 V | extracted |
| trim_low (code 0) | at most 8.0 uA | 7.83 uA | 2.1 % | tt | extracted |
| trim_high (code 31) | at least 12.0 uA | 12.45 uA | 3.7 % | tt | extracted |
| psrr, 20 mV at 100 kHz | at most 1 % | 0.44 % | 56 % | ss_cold | extracted |
| psrr_stretch | at most 0.5 % | 0.44 % | 12 % | ss_cold | extracted |
| compliance | at most 1 % | 0.10 % | 90 % | ff_hot | extracted |
| stability, phase margin | at least 55 deg | 68.3 deg | 24 % | ff_hot | extracted |
| startup, 1 us and 1 ms ramps | at most 20 us | 3.21 us | 84 % | ss_cold, 1 us ramp | extracted |
| wakeup | at most 20 us | 8.70 us | 57 % | ss_cold | extracted |
| matching, 30 samples | at most 0.5 % | 0.371 % | 26 % | tt | extracted |
| power, quiescent | at most 90 uA | 67.8 uA | 25 % | tt | extracted |
| model, 32 codes at 1.62, 1.8 and 1.98 V | at most 1 % | 0.054 % | 95 % | ff_hot, 1.62 V | model against extracted |

The loop's unity-gain frequency is 2.8 to 3.6 MHz over the three corners (`stability` bench, same run).

The project's own rows in the same run:

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| ripple_band, 20 mV on VDD below 10 MHz, outputs at mid-rail | at most 1 % | 0.66 % | ss_cold, near 0.79 MHz | extracted |
| isolation_peak, 1 ns edges of 0.6 V on src0 and snk0 | at most 1 % | 0.27 % (sources 0.14 %, sinks 0.27 %) | ff_hot | extracted |
| isolation_1us, 1 us after the edge | at most 0.1 % | 0.028 % | ff_hot | extracted |
| droop_recovery, VDD droops to 0 to 1.5 V for 1 to 10 us | at most 20 us | 10.37 us | ss_cold, 1.5 V for 10 us | extracted |
| droop_shift, settled value against the value before | at most 1 % | 0.016 % | ss_cold | extracted |
| drift, −40 to 85 C after the 27 C trim (stretch) | at most 3 % | 1.89 % | ff_hot, −40 C | extracted |
| bank_compliance, the bank alone with a 10 uA reference | at most 1 % | 0.10 % | ff_hot | extracted |
| saturation_margin of every mirror unit and cascode | at least 50 mV | 92.4 mV | ff_hot | extracted |
| start-up devices 20 us after every event | at most 25 nA | 0.005 nA | ff_hot | extracted |
| live final state of start-up and wake-up | 9 to 11 uA | 9.87 to 10.13 uA | ff_hot, ss_cold | extracted |
| outputs and VDD current in power-down | 10 nA, 500 nA | 0.048 nA, 108 nA | ff_hot | extracted |
| compliance_mismatch, 10 samples | at most 1 % | 0.092 % | tt | extracted |
| enable_toggle_peak, other outputs while src0 and snk0 are enabled and disabled, every enable driven with no source resistance | at most 1 % | 0.31 % | ff_hot | extracted |
| enable_toggle_1us, 1 us after the enable edge | at most 0.1 % | 0.064 % | ff_hot | extracted |
| enable_rail_peak, disabled pins pulled to their far rails and back | at most 1 % | 0.0011 % | ss_cold | extracted |
| enable_rail_1us, 1 us after the pin edge | at most 0.1 % | 0.0004 % | ss_cold | extracted |
| enable_off_current, disabled pin anywhere from 0 to VDD | at most 10 nA | 3.73 nA | ff_hot | extracted |
| enable_turn_on, to within 1 % from the enable edge | at most 1 us | 0.28 us | tt | extracted |
| enable_own, each output alone against all enabled | at most 0.1 % | 1e-7 % | ff_hot | extracted |
| enable_ramp_short and enable_ramp_long, gate ramps of the switches | 100 to 300 ns | 133.2 to 264.1 ns | ff_hot, ss_cold | extracted |
| model_enables, 13 enable patterns at code 16 | at most 1 % | 0.0003 % | tt | model against extracted |

On the whole block extracted flat (`signoff/leeward_top.toml`, same run) ripple_band gives 0.66 %, isolation_peak 0.27 % and isolation_1us 0.028 %, the same as above to the digits shown.

The isolation peak is the current that a 1 ns edge on one output pushes into the others while the edge rises. Each output's pass switch sits between its pin and its cascode, each unit's inner node is shielded from its neighbours, every riser that crosses the output channel runs under a grounded screen, and `vcp` is decoupled by an inverted pfet_01v8_lvt of 960 um2, so what remains is the kick through each cascode's gate-drain capacitance onto its cascode line. With every enable driven with no source resistance, switching an output with its enable moves the others by at most 0.31 % for about a nanosecond at the edge (ff_hot). In the top cell the routes of neighbouring enables share up to 15 fF (en_src0 and en_src1 in `spice/leeward_loads.spice`), so with the held enables driven through 1 kOhm an edge on one enable lifts its neighbour, and the neighbouring output fails the project's 1 % row for a few nanoseconds. A disabled pin can be pulled to either rail without moving the others. If a stage powers down while its output is still enabled, the other outputs move by 14.4 % at the peak and 10.6 % 1 us later (tt, `enables` bench, same run), so disable an output first. A droop of VDD that does not reset the block trips a detector that closes the filter bypass, so the outputs recover within about 10 us.

The `ripple_ac` bench holds every output at mid-rail. A source near the top of its range sees more ripple near 10 MHz, because the junction between its drain and its N-well on VDD grows as the pin nears VDD, and a source held at vdd − 0.45 V fails the project's 1 % row there at ff_hot. At 100 MHz the supply ripple on the source outputs at mid-rail is 5.2 to 5.6 % of the current (`ripple_ac` bench, same run), more near the top of their range, through the same junction, and that figure is printed but bound by no row.

The drawn block `leeward_bias` is 403.6 um by 263.8 um (106 466 um2, `leeward_bias.area_um2` of `signoff/leeward_top.toml` in the same run), with 9.0 pF of extracted wiring capacitance in all (`leeward_bias.wiring_fF`). The bank, with its column of eight steering cells, is 375.2 um by 148.8 um of it (55 829 um2, `leeward_bank.area_um2`, and 7.0 pF of wiring). The layouts are plotted in `doc/leeward_bias_layout.png` and `doc/leeward_bank_layout.png`, and the datasheet gives the area of every leaf. The crossings of the ranges (slow and cold at high supply, fast and hot at low supply, passives against transistors, sf and fs at both temperature ends, and start-up, wake-up and droops at 85 C with res high) are recorded in `doc/crossings.md`, from `make crossings` on 2026-12-25, with only the bank drawn and before the enables were added. They were not run again on the drawn block, and the enables bench is not among them. Every row was met there. Apart from the window on the live final state (10.14 uA against 11 uA at ss_cold_high_vdd), the rows closest to their limits were isolation_1us (0.067 % against 0.1 %) and the isolation peak (0.64 % against 1 %), both at sf_cold, and the phase margin was at least 66.2 deg (ss_cold_low_rc). The droop bench recovered in 9.2 us at worst there (ss_cold_low_rc). The model row was run at eight of the crossings outside CI (`python3 -m leeward.model --extracted --corner CROSSING`, each at its own supply, with only the bank drawn), with 0.052 % at worst (ff_hot_low_vdd).

Antenna diodes on the digital pins with an antenna check of the drawn cells, the views for the microcontroller's digital flow and the noise of the output currents are not built yet, and the LEF marks only the left side of the vdd ring and part of the left side of the vss ring as pins. All four are listed in `signoff/pending`.

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Using it

You need ngspice, OpenVAF, xschem, Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest (and matplotlib for `make plots`), and the sign-off command `signoff`. `signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of SIGNOFF PASS from it is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the netlists and compiles the Verilog-A model to `build/leeward_bias.osdi` |
| `make sim` | builds the netlists and prints the eight output currents at tt after trim |
| `make layout` | runs each script in `layout/` in Magic and writes the GDS of every leaf and of the top cell, the top cell's LEF abstract and the wire loads in `build/layout/` |
| `make loads` | copies the wire loads that `make layout` extracted from the top level's own wiring into `spice/leeward_loads.spice` |
| `make extract` | writes the extracted netlist of every drawn leaf to `build/extracted/`, for runs by hand |
| `make test` | runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `python3 -m leeward.model --extracted --corner tt` | fits the model from block simulations at one corner, prints its parameters, and compares it with the transistors over the 32 codes and 13 enable patterns |
| `make plots` | runs the datasheet's benches on the extracted leaves and the model's temperature record, and draws the plots in `doc/` |
| `make crossings` | runs each row's bench once at the crossings of the ranges on the extracted leaves, outside CI, and writes `doc/crossings.md` |

`.ci/run` installs the system packages that are missing, makes a virtual environment in `build/venv` with numpy and pytest (a distribution's own `python3` refuses pip installs), puts it first on PATH, builds everything from source and runs `make test`.

## Trim

The trim procedure runs the 32 codes at 27 C and 1.8 V on the corner's process in one ngspice run (`benches/trim_sweep.spice`), and picks the code whose worst output lies nearest 10 uA. Each command bench runs it first and then its own deck at the chosen code. To run a bench by hand, use `python3 -m leeward.bench NAME --corner tt`, give `--code N` to skip the trim, or `--extracted` to use the extracted leaves in `build/extracted/` (written by `make extract`).

R(code) = R_fixed + (31 − code)·R_unit, with R_fixed 52 units and R_unit one res_high_po device (w = 1.41 um, l = 2.8 um, about 0.92 kOhm with its heads). Code 0 gives about 7.8 uA and code 31 about 12.4 uA at tt (`trim_range` in the run of the results, extracted), so a reference resistor 20 % off in either direction can still be trimmed.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols, drawn by hand, except the resistor strings of `leeward_rref` and `leeward_divider`, which `xschem/rref_string.py` and `xschem/divider_string.py` type out |
| `spice/` | the top level `leeward_bias`, hand-written, and its wire loads `leeward_loads.spice`, which `leeward/loads.py` writes from the layout |
| `layout/` | one Magic script for each leaf and one for the top cell, the drawing procedures that they share (`common.tcl`), and the script that plots a layout |
| `benches/` | ngspice testbenches, one for each row, the benches of each leaf alone, and block testbenches in `benches/blocks/` |
| `model/` | the Verilog-A model `leeward_bias.va` |
| `leeward/` | trim procedure, bench runner, model fit and bench, probes, measurements, wire loads, plots and the crossing runs |
| `signoff/` | sign-off configurations (the whole block's rows, one for each drawn leaf, one for the top cell), the locked limits and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review, design failures and crossing runs |

Edit a leaf in xschem and run `make netlist`. To change a resistor string, edit its script and run `make schematics`. After a change of the top level's layout, run `make loads` and commit the new `spice/leeward_loads.spice`; `signoff run signoff/leeward_top.toml` fails while the committed loads differ from the layout's.
