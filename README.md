# Leeward-Bias

Leeward-Bias is a trimmed bias-current generator for the analog domain of a SKY130 microcontroller. It turns a 1.2 V bench reference into eight 10 uA currents, four sourced from VDD and four sunk to ground, for the ADC, the comparators and the oscillator. A regulation loop forces half of the reference across a trimmable res_high_po resistor, and wide-swing cascode mirrors copy the resulting current to the outputs, so the outputs stay flat over their whole voltage range. The loop keeps supply ripple off the currents up to a few hundred kHz, and above that the output units take their gates from RC-filtered copies of the mirror lines, so switching noise from the CPU beside the block stays off them too.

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
                          │ vcp and vcn generators, start-up, pd clamps  │
                          └──────────────────────────────────────────────┘
 rref: R_fixed + 5-bit ladder (trim0..trim4) from rtop to vss
 pd powers down every block but the divider
```

The OTA drives the gate line `gp` of every PMOS mirror unit. The reference branch carries the loop current into `rref`, whose top node `rtop` goes back to the OTA's non-inverting input, so in regulation `rtop` equals `vhalf` and the current is 0.6 V over the trimmed resistance. The cascode gates `vcp` and `vcn` come from diode replicas of the cascodes, running denser than the cascodes and stacked on triode replicas of the mirror units, so they track the output current. Both lines are decoupled to their rails inside the bank. Each self-biased block has a start-up device that senses current and is off once the loop runs.

The source units MP1 to MP4 hang on `gpf`, which follows `gp` through about 300 kOhm of res_high_po and is held to VDD by the unit gates and a MOS capacitor, and the sink units MN1 to MN4 hang on `vgnf` in the same way. No DC current flows in either resistor, so accuracy and matching are those of the unfiltered mirror. The filter corner lies near 55 kHz, so ripple between the loop's bandwidth and tens of MHz is divided by the filter. A transmission gate across each resistor is closed while `pd` is high and while the bank start-up runs, and it is released a few microseconds after the loop current flows, so after power-up or wake-up the filtered lines start from their source lines instead of settling through the filter's time constant.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply |
| vss | supply | 0 V | ground |
| vref | input | 1.2 V | bench reference, loaded by the divider (about 5 uA) |
| trim0..trim4 | input | 0 or vdd | trim code, trim0 is the LSB, code 0 gives the lowest current, static |
| pd | input | 0 or vdd | power-down, active high, every output current off |
| src0..src3 | output | 0 to vdd − 0.45 V | 10 uA sourced |
| snk0..snk3 | output | 0.45 V to vdd | 10 uA sunk |

## Results

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, in the run `signoff run signoff/leeward_bias.toml` of 2026-12-25 (verdict SIGNOFF OPEN). No layout is drawn yet, so no figure is extracted, and the Verilog-A model does not exist yet. The worst corner is named. Accuracy is taken after trim, and matching before trim.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| accuracy_typ | at most 3 % | 0.17 % | tt, 27 C, 1.8 V | schematic |
| accuracy | at most 3 % | 0.80 % | ss, 27 C, 1.62 V | schematic |
| trim_low (code 0) | at most 8.0 uA | 7.83 uA | tt | schematic |
| trim_high (code 31) | at least 12.0 uA | 12.44 uA | tt | schematic |
| psrr, 20 mV at 100 kHz | at most 1 % | 0.85 % | ss_cold | schematic |
| psrr_stretch | at most 0.5 % | 0.85 %, missed | ss_cold | schematic |
| compliance | at most 1 % | 0.099 % | ff_hot | schematic |
| stability, phase margin | at least 55 deg | 64.3 deg | ff_hot | schematic |
| startup, 1 us and 1 ms ramps | at most 20 us | 1.52 us | ss_cold, 1 us ramp | schematic |
| wakeup | at most 20 us | 6.65 us | ss_cold | schematic |
| matching, 30 samples | at most 0.5 % | 0.416 % | tt | schematic |
| power, quiescent | at most 90 uA | 66.9 uA | tt | schematic |
| model | at most 1 % | not built | | |

The loop's unity-gain frequency is 3.4 to 4.3 MHz over the three corners (`stability` bench, schematic). The project's own rows in the same run hold the saturation margin of every mirror unit and cascode at mid-rail (at least 104 mV against 50 mV), both start-up devices under 25 nA 20 us after every event (at most 0.005 nA), the live final state of start-up and wake-up (9.77 to 10.14 uA), the outputs and the VDD current in power-down (0.04 nA and 63 nA at ff_hot), and compliance on 10 mismatch samples (0.085 %).

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Using it

You need ngspice, xschem, Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off tool and must be installed on the machine. Only a last line of SIGNOFF PASS from it is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and prints the eight output currents at tt after trim |
| `make layout` | runs `layout/leeward_bank.tcl` in Magic and writes `build/layout/leeward_bank.gds` |
| `make test` | runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | runs each row's bench once at the crossings of the ranges on the extracted bank, outside CI, and writes `doc/crossings.md` |

`.ci/run` installs what is missing, builds everything from source and runs `make test`.

## Trim

The trim procedure runs the 32 codes at 27 C and 1.8 V on the corner's process in one ngspice run (`benches/trim_sweep.spice`), and picks the code whose worst output lies nearest 10 uA. Each command bench runs it first and then its own deck at the chosen code. To run a bench by hand, use `python3 -m leeward.bench NAME --corner tt`, give `--code N` to skip the trim, or `--extracted` to use the extracted bank in `build/extracted/` (written by `signoff extract signoff/leeward_bank.toml`).

R(code) = R_fixed + (31 − code)·R_unit, with R_fixed 52 units and R_unit one res_high_po device (w = 1.41 um, l = 2.8 um, about 0.92 kOhm with its heads). Code 0 gives about 7.8 uA and code 31 about 12.4 uA at tt, so a reference resistor 20 % off in either direction can still be trimmed.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols, drawn by hand, except the resistor string of `leeward_rref`, which `xschem/rref_string.py` types out |
| `spice/` | the top level `leeward_bias`, hand-written |
| `layout/` | the Magic script of the drawn bank and the script that plots it |
| `benches/` | ngspice testbenches, one for each row, and block testbenches in `benches/blocks/` |
| `leeward/` | trim procedure, bench runner, probes, measurements and the crossing runs |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures, crossing runs and the layout plot |

Edit a leaf in xschem and run `make netlist`. To change the rref string, edit `xschem/rref_string.py` and run `make schematics`.
