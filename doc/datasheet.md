# Leeward-Bias datasheet

Leeward-Bias gives the analog domain of a SKY130 microcontroller eight trimmed bias currents of 10 uA, four sourced from VDD and four sunk to ground, for the ADC, the comparators and the oscillator. You supply it with 1.62 to 1.98 V and a 1.2 V reference, set a 5-bit trim code once, and route each output to the stage that it biases. A regulation loop forces half of the reference across a trimmable res_high_po resistor, and wide-swing cascode mirrors copy that current to the outputs. The loop keeps supply ripple off the currents up to a few hundred kHz, and above that the output units take their gates from RC-filtered copies of the mirror lines, so switching noise from the CPU beside the block stays off them as well.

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

In regulation `rtop` equals `vhalf`, so the reference branch carries 0.6 V over R(code), and every output is a 1:1 copy of that branch. Every leaf is drawn in Magic, and the top cell `leeward_bias` places them and wires them into one macro with a LEF abstract (see Integration).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply |
| vss | supply | 0 V | ground |
| vref | input | 1.2 V | reference, loaded by the divider with about 239 kOhm (5 uA) |
| trim0..trim4 | input | 0 or vdd | trim code, trim0 is the LSB, code 0 gives the lowest current, static |
| pd | input | 0 or vdd | power-down, active high, every output current off |
| en_src0..en_src3, en_snk0..en_snk3 | input | 0 or vdd | output enable, active high, one for each output |
| src0..src3 | output | 0 to vdd − 0.45 V | 10 uA sourced |
| snk0..snk3 | output | 0.45 V to vdd | 10 uA sunk |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −40 | 27 | 85 | C |
| Reference vref | | 1.2 | | V |
| Source impedance of vref | | | 100 | Ohm |
| Source output voltage | 0 | | vdd − 0.45 | V |
| Sink output voltage | 0.45 | | vdd | V |
| Trim, pd and enable pins | 0 | | vdd | V |

Drive the trim, pd and enable pins to 0 or vdd from logic on the same supply. Intermediate levels were not simulated. Every figure in this datasheet was simulated with the outputs in these ranges, vdd fed through 0.5 Ohm, vref through 100 Ohm, the trim and pd pins through 1 kOhm and the enable pins tied to vdd. The enables figures are the exception: there en_src0 and en_snk0 are driven with no source resistance (see Output enables). The ripple figures of the AC bench were taken with every output at mid-rail (see Supply rejection). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Results

Every figure in this table comes from the sign-off run that `.ci/run` makes through `make test`, here on a clean clone of 8c6d19d on 2026-12-26, which ended every configuration with SIGNOFF PASS. The commits after it change only documents and the list of open items, `signoff/pending`. In that run `signoff/leeward_bias.toml` simulates the divider, self-biased reference, OTA, ladder and output bank as their extracted layouts (capacitance only), and the wiring between them as the loads extracted from the drawn top cell, and `signoff/leeward_top.toml` repeats the ripple and isolation rows on the whole block extracted flat, with the same figures to the digits shown. Such figures are tagged extracted. Typ is tt at 1.8 V and 27 C. Min and max are taken over tt, ss_cold and ff_hot, and over the supply range where the row names it. Accuracy is taken after the one-time trim, and matching before trim.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Tag |
|---|---|---|---|---|---|---|---|
| Output current after trim | any output, mid-rail, 27 C, 1.62 to 1.98 V | 9.983 | 9.985 | 10.047 | | uA | extracted |
| Accuracy after trim | worst output against 10 uA, 27 C, 1.62 to 1.98 V | 0.059 | 0.15 | 0.47 | at most 3 | % | extracted |
| Matching before trim | sigma of the eight outputs, mean of 30 mismatch samples, tt | | 0.371 | | at most 0.5 | % | extracted |
| Current at code 0 | tt | | 7.83 | | at most 8.0 | uA | extracted |
| Current at code 31 | tt | | 12.45 | | at least 12.0 | uA | extracted |
| Supply rejection | ripple over DC, 20 mV at 100 kHz on vdd, transient | 0.30 | 0.36 | 0.44 | at most 1 (0.5 stretch) | % | extracted |
| Ripple, 1 kHz to 10 MHz | worst output, outputs at mid-rail, 20 mV on vdd, AC | 0.50 | 0.54 | 0.66 | at most 1 (project) | % | extracted |
| Ripple at 100 MHz | worst output, outputs at mid-rail, 20 mV on vdd, AC | 5.25 | 5.25 | 5.59 | | % | extracted |
| Compliance | departure from the mid-rail current over the output range | 0.059 | 0.083 | 0.101 | at most 1 | % | extracted |
| Saturation margin | every mirror unit and cascode, outputs at mid-rail | 92.4 | 102.9 | 102.9 | at least 50 (project) | mV | extracted |
| Phase margin | OTA loop with the reference branch and R(code) | 68.3 | 74.0 | 78.5 | at least 55 | deg | extracted |
| Loop unity-gain frequency | | 2.76 | 3.16 | 3.63 | | MHz | extracted |
| Start-up time | to within 1 %, after a 1 us vdd ramp | 1.95 | 1.95 | 3.21 | at most 20 | us | extracted |
| Start-up time | after a 1 ms vdd ramp | 0 | 0 | 0 | at most 20 | us | extracted |
| Wake-up time | to within 1 %, after pd falls | 4.36 | 5.45 | 8.70 | at most 20 | us | extracted |
| Droop recovery | to within 1 %, vdd droops to 0 to 1.5 V for 1 to 10 us | 1.93 | 2.30 | 10.37 | at most 20 (project) | us | extracted |
| Quiescent current | vdd current less the sourced outputs, tt | | 67.8 | | at most 90 | uA | extracted |
| Output current in power-down | largest output | 0.012 | 0.018 | 0.048 | at most 10 (project) | nA | extracted |
| Supply current in power-down | vdd | 0.23 | 0.81 | 108 | at most 500 (project) | nA | extracted |
| Isolation, peak | other outputs during 0.6 V, 1 ns edges on src0 and snk0 | 0.13 | 0.20 | 0.27 | at most 1 (project) | % | extracted |
| Isolation, 1 us after the edge | | 0.022 | 0.024 | 0.028 | at most 0.1 (project) | % | extracted |
| Drift after the 27 C trim | worst output against 10 uA, −40 to 85 C, 1.8 V | 1.75 | 1.80 | 1.89 | at most 3 (project stretch) | % | extracted |
| Model error | model fitted at the corner against the transistors, 32 codes at mid-rail, 1.62 to 1.98 V | 0.009 | 0.009 | 0.054 | at most 1 | % | model against extracted |
| Model error over enable patterns | enabled outputs, 13 patterns at code 16, mid-rail, tt | | 0.0003 | | at most 1 (project) | % | model against extracted |
| Other outputs at an enable edge | peak, pins at either end of their range, every enable driven with no source resistance | 0.20 | 0.28 | 0.31 | at most 1 (project) | % | extracted |
| Other outputs 1 us after an enable edge | the same drive | 0.047 | 0.057 | 0.064 | at most 0.1 (project) | % | extracted |
| Off current of a disabled output | pin from 0 to vdd | 0.002 | 0.011 | 3.73 | at most 10 (project) | nA | extracted |
| Turn-on time of an enabled output | to within 1 %, from the enable edge | 0.26 | 0.28 | 0.28 | at most 1 (project) | us | extracted |
| Area, whole block | drawn | | 106 466 | | | um2 | layout |
| Area, output bank | drawn | | 55 829 | | | um2 | layout |

The same benches were run once at the crossings of the ranges (slow and cold at high supply, fast and hot at low supply, passives against transistors, sf and fs at both temperature ends, and start-up, wake-up and droops at 85 C with resistors high), outside CI (`make crossings`, 2026-12-25, `doc/crossings.md`), with only the bank drawn and before the output enables were added, and they were not run again on the drawn block. Every row was met there. The closest to its limit are the isolation rows at sf_cold (0.64 % peak and 0.067 % 1 us after the edge), and the phase margin is at least 66.2 deg. A start-up time of 0 means that the outputs were already within 1 % of their final value when the 1 ms ramp ended. The start-up devices carry under 0.005 nA 20 us after start-up or wake-up at every corner, against a 25 nA project row. Limits marked project are the project's own rows, and the others are the specification's. Every plot of curves in this datasheet (trim code, drift, ripple, compliance, start-up, wake-up and enables) comes from `make plots` on 2026-12-26, with only the bank drawn and extracted and the other leaves as schematics, and none was drawn again on the drawn block. The layout plot shows the drawn block.

## Trim

The current is set by R(code), which the trim pins select in a ladder of a fixed res_high_po section and five binary-weighted segments, each shorted by an NMOS switch when its pin is high. Code 0 leaves every segment in and gives the lowest current. Because the absolute value of res_high_po varies by up to about 20 % with process, you trim each die once, at 27 C and 1.8 V, and store the code where it drives trim0 to trim4 statically.

To trim, measure all eight outputs at mid-rail for each of the 32 codes and keep the code whose worst output lies nearest 10 uA, taking the lower code on a tie. This is the procedure that every bench of this datasheet runs first (`leeward/trim.py` on `benches/trim_sweep.spice`), and it picks these codes on the simulated process corners:

| Process corner | Code |
|---|---|
| tt | 18 |
| ss, resistors high | 25 |
| ff, resistors low | 9 |

One code step moves the current by 1.2 % to 2 %, so the error that the trim leaves is under 1 %. Codes 0 and 31 give 7.83 uA and 12.45 uA at tt (`trim_range` in the CI run of the results table), so a reference resistor 20 % off in either direction can still be trimmed. The output current against code is plotted below for each corner at its own supply and temperature, from the transistors and from the model (`make plots`).

![Output current against trim code](trim_code.png)

## Accuracy

Accuracy is taken after the one-time trim at 27 C and 1.8 V. It is the worst output's distance from 10 uA, outputs at mid-rail, at 27 C on each process corner over the supply range 1.62 to 1.98 V. The residual comes from the trim step and from the loop's supply sensitivity.

## Matching

Matching is taken before trim, because the trim is common to all eight outputs and does not remove the difference between them. It is the standard deviation of the eight untrimmed outputs about their mean at code 16, averaged over 30 fixed-seed mismatch samples at tt. Each PMOS mirror unit is W = 64 um, L = 6 um (384 um2) and each NMOS unit W = 30 um, L = 9 um (270 um2), drawn common-centroid with dummies. The PMOS unit is long for its area, so it runs at a gm/I of about 10.8 /V and its threshold spread costs less current. The row's own 30 samples give 0.371 % on the drawn block (CI run of the results table, extracted). With only the bank drawn, a second draw of seeds gave 0.358 % (`signoff sim signoff/leeward_bias.toml matching --corner tt --seed 2`, 2026-12-26), and before the enables 100 draws gave 0.337 %, with a standard deviation of 0.120 % from one sample to the next (`--samples 100`). Neither was run again on the drawn block. The extracted bank matches as well as its schematic, because the kit draws each device's threshold with a spread that scales with its total gate area whether it is drawn as one device of several fingers or as one device per finger.

## Drift over temperature

After the 27 C trim the output current falls with temperature by about 0.025 % per kelvin. The ladder unit (W = 1.41 um, L = 2.8 um) rises by about 0.038 % per kelvin, and the divider offsets a third of it. Its upper leg is made of 156 short units (W = 0.69 um, L = 0.51 um) that rise by about 0.023 % per kelvin and its lower leg of eight long units (W = 1.41 um, L = 63.64 um) that rise by about 0.049 % per kelvin, so `vhalf` rises by about 0.013 % per kelvin (0.0129 %/K on the extracted divider at tt). The units differ because the kit's combined model library, which every bench loads, gives the res_high_po contact head no temperature coefficient, so the shorter a unit, the smaller its coefficient (operating points of each unit at tt, `benches/blocks/res_units.spice`). Note that the kit's other ngspice library (`libs.tech/ngspice/sky130.lib.spice`) models the head with tc1 = −4.3e-4 and tc2 = 12e-6 per kelvin. With it the divider and ladder alone move the current by −3.1 % at −40 C and −2.2 % at 85 C against 27 C (operating point at tt, code 18), so the drift figures below hold only for the combined library. The plot shows the worst output from −40 to 85 C at 1.8 V on each process corner, from the `drift` bench on the transistors and from the model at the code that it picks itself (`make plots`).

![Drift over temperature](drift.png)

| Process corner | Code | At −40 C | At 85 C | Worst | Span |
|---|---|---|---|---|---|
| tt | 18 | +1.35 % | −1.80 % | 1.80 % | 3.11 % |
| ss, resistors high | 25 | +1.43 % | −1.75 % | 1.75 % | 3.14 % |
| ff, resistors low | 9 | +1.89 % | −1.29 % | 1.89 % | 3.13 % |

These are extracted figures from the `drift` bench of the CI run of the results table, on the drawn block. The specification binds accuracy at 27 C only, and the project holds the drift to 3 % in a stretch row, which is met at every corner with 1.89 % at worst.

Every code at every temperature is too long a record for CI, so it comes from the model, fitted from the block simulations at each of 12 temperatures from −40 to 85 C (`python3 -m leeward.model --record --extracted` in the `make plots` run of 2026-12-26, with only the bank drawn, model). Relative to its own value at 27 C, the current at any code rises by at most 1.50 % at −40 C and falls by at most 1.74 % at 85 C, with a temperature coefficient of −238 to −257 ppm/K from end to end over the codes and the three process corners. At the code that it picks, the model gave the same worst drift as the transistors of that run to the second decimal (1.83 %, 1.82 % and 1.86 %).

## Supply rejection

With a 20 mV, 100 kHz sine on vdd, the worst output's ripple amplitude is a fraction of a percent of its DC value (`psrr` in the table, transient). The AC response from 1 kHz to 100 MHz with every output at mid-rail is plotted below (`ripple_ac` bench, `make plots`). With the outputs at mid-rail, below 10 MHz the worst case on the drawn block is 0.66 % near 0.79 MHz at ss_cold (CI run of the results table, extracted), where the loop's gain has run out and the gate filters are not yet steep. Above about 10 MHz the junction capacitance of each source output's drain to its N-well, which sits on vdd, passes the ripple straight to the output, and at 100 MHz the ripple on the sources at mid-rail reaches 5.2 to 5.6 % of the current at every corner (same run), more near the top of the range, whatever the gates do. That junction grows as the pin nears vdd, so a source near the top of its range also sees more ripple near 10 MHz than the table gives, and held at vdd − 0.45 V it fails the project's 1 % row at ff_hot. The specification binds ripple at 100 kHz only. Each source's pass switch sits in an n-well of its own that is filtered from vdd, so the switch adds little to this. If vdd carries that much ripple at such frequencies, filter it locally.

![Output ripple against frequency](ripple.png)

## Compliance

Each source holds its current within 1 % of its mid-rail value from 0 to vdd − 0.45 V, and each sink from 0.45 V to vdd. The plot shows src0 and snk0 across the whole supply range at each corner (`compliance` bench, `make plots`). Outside the compliance range the cascode and then the mirror unit leave saturation and the current falls. The output resistance at mid-rail corresponds to about 0.09 % of the current per volt (`lambda_src` and `lambda_snk` of the model's default parameters, fitted at tt on 2026-12-25 with only the bank drawn, model).

![Output current against output voltage](compliance.png)

## Stability

The OTA loop, with the reference branch and R(code) in it, is stable with the phase margin in the table at every corner, and its unity-gain frequency is 2.8 to 3.6 MHz. The OTA's nulling resistor (about 4.8 kOhm) puts the Miller zero near the crossover, which kept at least 66 degrees at every crossing of the ranges (`make crossings`, with only the bank drawn). The loop gain is taken with a Tian probe between the OTA output and `gp`. The output lines see none of this loop, since the units hang on the filtered lines `gpf` and `vgnf`, so no load capacitance on the outputs is needed for stability.

## Start-up, power-down and wake-up

Both self-biased blocks start by themselves on a vdd ramp, and each start-up device turns off once its loop carries current (its drain current 20 us after the event is in the table). Settling is taken as the last exit of any output from 1 % of its final value, counted from the end of the vdd ramp for start-up and from the fall of `pd` for wake-up. In start-up and wake-up each source output drives an NMOS diode and each sink a PMOS diode, as a real load would.

![Start-up waveforms](startup.png)

While `pd` is high every output is off and the block draws well under 1 uA from vdd, but the divider still draws about 5 uA from vref, which you can switch off at the reference if needed. When `pd` falls the outputs are back within 1 % in under 9 us at worst (8.70 us at ss_cold, CI run of the results table).

![Wake-up waveforms](wakeup.png)

## Supply droops

A droop of vdd that does not reset the block takes the regulation loop out of regulation, and the filtered gate lines `gpf` and `vgnf` can then follow their source lines only through the filters. A detector in the bank closes the filter bypass while a filtered line is more than about 55 to 120 mV from its source line, or while `rtop` is above about 0.9 V, and the slow release of the bypass keeps the lines together while the loop settles again. The detector draws about 0.6 uA from vdd. A single supply spike of 0.3 V for up to 100 ns does not close the bypass, and neither does 20 mV of supply ripple at any frequency from 100 kHz to 100 MHz, so the filters keep working in normal operation.

Recovery is the last exit of any output from 1 % of its settled value, counted from the moment vdd is back within 1 % of its supply. The `droop` bench drops vdd from the corner's supply to 0, 0.6, 0.9, 1.05, 1.2, 1.35, 1.45 and 1.5 V for 1, 3 and 10 us (width at half depth, 100 ns edges), and each droop starts from a settled state.

| Corner | Worst recovery | Worst case | Settled shift |
|---|---|---|---|
| tt | 2.30 us | 1.05 V, 10 us | 0.003 % |
| ss_cold | 10.37 us | 1.5 V, 10 us | 0.016 % |
| ff_hot | 1.93 us | 0 V, 1 us | 0.002 % |
| ss_hot_high_rc | 8.46 us | 1.45 V, 10 us | 0.006 % |

The first three rows come from the `droop` bench of the CI run of the results table, on the drawn block, and the last from `python3 -m leeward.bench droop --corner ss_hot_high_rc --extracted`, 2026-12-25, with only the bank drawn and before the output enables, all extracted. The slowest cases are shallow droops, which leave the lines inside the detector's window to settle through the filters. A droop to 0 V resets the block, which then recovers as from a power-up in 1.3 to 3.4 us. If your supply can droop below 1.62 V, allow for these times before you rely on the bias currents again.

## Quiescent current

The block draws about 68 uA from vdd at tt on top of the four sourced currents. The budget behind it is 10 uA in the reference branch, 10 uA feeding the NMOS reference, 2.5 uA in each cascode-bias branch, 35 uA in the OTA, 5 uA in the self-biased reference and about 0.6 uA in the droop detector. The figure is taken from a transient, so a self-biased block cannot sit at zero current in it.

## Output isolation

A fast edge on one output disturbs the others. With 0.6 V, 1 ns edges on src0 and snk0, the other sources move by up to 0.14 % and the other sinks by up to 0.27 % of their current for about a nanosecond while the edge rises (ff_hot, `isolation` in the table). The pass switch of each output sits between the pin and its cascode, so the edge reaches the cascode's drain slowed. The charge couples through each cascode's gate-drain capacitance onto its shared cascode line, which is decoupled by an inverted pfet_01v8_lvt of about 7.4 pF in all on `vcp` and by an nfet_01v8 of about 4.7 pF in all on `vcn`. Each unit's inner node is shielded from the others and every riser that crosses the output channel runs under a grounded screen, so no other path remains. One microsecond after the edge every other output is within 0.028 %, where the filtered gate lines and the decoupled cascode lines govern.

## Output enables

Each output has its own enable pin. While the pin is high the output's current flows to its pin. While it is low the current flows into a dump inside the bank, and the pin carries at most 3.7 nA wherever it sits between 0 and vdd. Every mirror unit and cascode stays on whatever the enables say, so the shared gate and cascode lines do not move when an output is switched, and the other outputs keep their current.

Below each output cascode a pass switch to the pin and a dump switch take turns. A source's pass switch is a pfet_01v8_lvt (W = 8 um, L = 1.5 um) in an n-well of its own, which is fed from vdd through a long PMOS and held to vss by 0.4 pF, so supply ripple does not reach the output through the switch. A sink's pass switch is an nfet_01v8. The dump switch holds the cascode's drain near mid-rail. Two crossed NOR gates (NAND gates for a sink) drive each pair, so a switch opens only once the other one is closed, and the cascode's drain never floats. Long devices and a MOS capacitor on each gate line slow every edge to a ramp of 130 to 270 ns (10 to 90 %), which keeps the step on the cascode's drain slow and small.

Disable an output before the stage that it biases powers down, and enable it only once that stage is powered. A stage that stops taking its bias lets a source pin rise to vdd or a sink pin fall to ground. If the output is still enabled, its mirror unit and cascode leave saturation, and their channel charge moves onto the filtered gate line that every output of that polarity shares, where only the filter restores it. With src0 pulled to vdd and snk0 to ground through 100 ns edges while both are enabled, the other outputs move by 14.4 % at the peak, 10.6 % 1 us later and 3.7 % 5 us later, and by 15.8 % when the pins return (tt, `enables` bench of the CI run of the results table, extracted). Disabled, the same pins can go anywhere from 0 to vdd without moving the others by more than 0.002 %.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Gate ramp of a pass or dump switch | 10 to 90 %, every enable edge | 133.2 | 172.9 to 217.5 | 264.1 | 100 to 300 (project) | ns |
| Turn-on time | to within 1 % of the final value, from the enable edge | 0.26 | 0.28 | 0.28 | at most 1 (project) | us |
| Other outputs at an enable edge, peak | pins at either end of their range, every enable driven with no source resistance | 0.20 | 0.28 | 0.31 | at most 1 (project) | % |
| Other outputs 1 us after an enable edge | the same drive | 0.047 | 0.057 | 0.064 | at most 0.1 (project) | % |
| Other outputs while a disabled pin goes to its far rail and back, peak | 100 ns edges | 0.0006 | 0.0009 | 0.0011 | at most 1 (project) | % |
| The same, 1 us after the pin edge | | 0.0003 | 0.0003 | 0.0004 | at most 0.1 (project) | % |
| Off current of a disabled output | pin from 0 to vdd | 0.002 | 0.011 | 3.73 | at most 10 (project) | nA |
| Output with only its own enable high | against every enable high | 0 | 0 | 1e-7 | at most 0.1 (project) | % |

The figures come from the `enables` bench of the CI run of the results table, on the drawn block (every leaf extracted, and the wiring between them from the extraction of the top cell), min and max over tt, ss_cold and ff_hot. In it src0 and snk0 are switched with the other outputs on the next-stage diodes of the start-up bench, once with their pins at the far ends of their ranges (src0 at 0 V, snk0 at vdd) and once at the near ends (vdd − 0.45 V and 0.45 V). The bench drives en_src0 and en_snk0 with 1 ns steps and no source resistance, and ties the six held enables straight to vdd. Turn-on is the last exit of the enabled output from 1 % of its final value, counted from the enable edge. The off current is swept over the whole pin range, with another output checked to be live.

On the drawn block an enable edge moves the other outputs by more than on the bank alone, because the enable routes of the top cell add their coupling, and the table's figures hold for the stiff drive of the bench only. In the top cell the routes of en_src0 and en_src1 share about 15 fF (`spice/leeward_loads.spice`). With the held enables driven through 1 kOhm, an edge on en_src0 lifts en_src1, and src1 fails the project's 1 % row for a few nanoseconds. Drive the held enables as stiffly as you can, and switch an enable only where a kick of that length on the other outputs does no harm.

![Enabling src0 and snk0](enables.png)

A disabled output's current keeps flowing from vdd into the dump, so the enables save no power, and `pd` is the power switch. A disabled source dumps its current to vss inside the block, so the block's own vdd current does not change. A disabled sink draws its current from vdd inside the block instead of from its next stage through the pin, so the block's own vdd current rises by about 10 uA for each disabled sink, while the current that the block and its next stages take from vdd together stays the same. At tt (`enables` bench of the same run, extracted):

| Enabled outputs | Block vdd current | Block and next stages | Unit |
|---|---|---|---|
| all | 107.8 | 147.7 | uA |
| sources only | 147.7 | 147.7 | uA |
| sinks only | 107.8 | 147.7 | uA |
| none | 147.8 | 147.8 | uA |

## Behavioural model

`model/leeward_bias.va` has the ports of `leeward_bias` and computes each output as

I = gain · (1 + slope · (vdd − 1.8 V)) · (ratio · V(vref) + voffset + voffset_slope · (vdd − 1.8 V)) / R(code) · (1 + lambda · (headroom − vdd/2)),

where R(code) = rladder − Σ bit_i · rbit_i, the bits are read from the trim pins against vdd/2 with a smooth threshold, and the headroom is vdd − V(src) for a source and V(snk) for a sink. An output loses its current smoothly within about 50 mV of its rail, and `pd` turns every output off smoothly. Each enable pin is read against vdd/2 in the same way. A disabled output carries no current at its pin, and its current flows from vdd to vss instead, as in the steering cells, so every disabled sink adds its current to the supply current. The model also draws the quiescent current from vdd and the divider's load from vref. It has no dynamics, so use the transistor netlist for start-up, wake-up and ripple.

`make` compiles the model to `build/leeward_bias.osdi` with OpenVAF. Load it in ngspice with `pre_osdi build/leeward_bias.osdi` in a `.control` block and instantiate it as `N1 vdd vss vref trim0 trim1 trim2 trim3 trim4 pd en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3 src0 src1 src2 src3 snk0 snk1 snk2 snk3 fit` with `.model fit leeward_bias`. The default parameters are the fit at tt of 2026-12-25 (`python3 -m leeward.model --extracted --corner tt`), made with only the bank drawn and the other leaves as schematics, and they have not been fitted again on the drawn block. The model rows judge a fit made at each corner in the run itself, so the table's figures are those of such a fit, and the default parameters sit further from the drawn block's transistors at tt than the table gives. For the drawn block, run `python3 -m leeward.model --extracted --corner tt` after `make extract`, or name another corner, and it prints the fitted parameters.

The model bench fits the parameters from block simulations at the corner: the divider alone gives `ratio` and its load, the regulation loop with the bank and a forced `vhalf` gives the offset, each output's gain over the reference branch and the supply slopes at 1.62, 1.8 and 1.98 V, and the outputs moved by ±0.2 V give `lambda`. The ladder alone, forced at the loop's voltage, gives R at every code, which the model holds as the full ladder less the resistance that each bit shorts (the fit's worst residual is 0.004 %). The bench then runs the model and the whole transistor circuit, with the leaves extracted, at mid-rail over all 32 codes, and prints the worst difference as `error_pct`. Its worst figure over the corners and supplies is in the table. At the crossings of the ranges (slow and cold at high supply, fast and hot at low supply, passives against transistors, sf and fs at both ends of temperature) the worst error was 0.052 %, fast and hot at 1.62 V (`python3 -m leeward.model --extracted` with `--corner` set to each of eight crossings at its own supply, 2026-12-25, with only the bank drawn, not part of CI). At code 16 it also runs both over 13 enable patterns (all on, all off, each output alone, alternate outputs and the sources alone, `benches/model_enables.spice`) and prints the worst error of an enabled output as `enable_error_pct`, the largest current of a disabled pin on the model and the transistors, and the worst error of the supply current.

## Area

| Part | Width × height | Area | Source |
|---|---|---|---|
| Whole block `leeward_bias` | 403.58 um × 263.81 um | 106 466 um2 | layout (`leeward_bias.area_um2`) |
| Output bank `leeward_bank` | 375.18 um × 148.81 um | 55 829 um2 | layout (`leeward_bank.area_um2`) |
| OTA `leeward_ota` | 101.0 um × 63.0 um | 6 363 um2 | layout (`leeward_ota.area_um2`) |
| Self-biased reference `leeward_selfbias` | 75.2 um × 33.3 um | 2 507 um2 | layout (`leeward_selfbias.area_um2`) |
| Trim ladder `leeward_rref` | 53.1 um × 41.9 um | 2 226 um2 | layout (`leeward_rref.area_um2`) |
| Divider `leeward_divider` | 35.7 um × 83.9 um | 2 992 um2 | layout (`leeward_divider.area_um2`) |

The leaves sit in a row under the bank, whose width sets the block's, and the divider's height sets the row's. The five leaves take 69 917 um2 of the block, and the rest holds the supply rings, the left channel with the enable lines and `rtop`, and the routes between the leaves. The OTA's Miller capacitor (3 by 2 MIM units of 30 um by 27 um) lies over the OTA's own devices. The areas are `leeward_*.area_um2` of the CI run of the results table, `leeward_bias.area_um2` from `signoff/leeward_top.toml` and each leaf's from its own configuration, and the widths and heights are the bounding boxes of the GDS of the same build.

![Layout of the whole block](leeward_bias_layout.png)

## Integration

Leeward-Bias is delivered as one drawn macro, `leeward_bias`. `make layout` writes its GDS (`build/layout/leeward_bias.gds`) and its LEF abstract (`build/layout/leeward_bias.lef`, CLASS BLOCK, origin at the lower left corner). The LEF gives every pin on its own metal with its direction, marks `vdd` USE POWER and `vss` USE GROUND, and covers the rest of met1 to met5 with obstructions, so route nothing over the block. The outputs leave on the left edge and every digital pin on the bottom edge.

| Port | Edge | Layer | Position from the lower left corner | Pin width |
|---|---|---|---|---|
| snk3, snk2, snk1, snk0 | left | met2 | y = 124.03, 140.84, 157.66, 174.47 um | 0.16 um |
| src0, src1, src2, src3 | left | met2 | y = 193.70, 211.94, 230.17, 248.41 um | 0.16 um |
| en_snk3, en_snk2, en_snk1, en_snk0, en_src0, en_src1, en_src2, en_src3 | bottom | met3 | x = 9.5 to 15.1 um in that order, 0.8 um apart | 0.3 um |
| trim0 to trim4 | bottom | met3 | x = 69.26 to 72.46 um, 0.8 um apart | 0.3 um |
| vref | bottom | met3 | x = 82.84 um | 0.3 um |
| pd | bottom | met3 | x = 298.88 um | 0.3 um |
| vdd | left | met5 | left side of the outer ring, x = 0.5 to 3.5 um, y = 0.5 to 263.81 um | 3 um |
| vss | left | met4 | part of the left side of the inner ring, x = 4.5 to 7.5 um, y = 124.69 to 140.19 um | 3 um |

Positions are the centres of the pin shapes in the LEF of the same build. In the GDS the vdd ring on met5 and the vss ring on met4, 1 um inside it, run round all four sides, so a connection drawn by hand may land on any side. The LEF marks as pins only the two shapes in the table and covers the rest of both rings with obstructions, so a router that reads the LEF connects vdd and vss on the left edge only (open in `signoff/pending`). Inside, the rings feed the bank through a met5 strap and via stacks on its supply spines, the OTA and the self-biased reference through met5 straps under them, and every leaf's vss rail through a met4 plate that also covers the routes between the leaves. The block draws about 70 uA on top of the sourced currents, so any strap width will do.

Each output pin leaves between two vss shield tracks, 0.5 um above and below it. Continue the shields along your route, and keep vdd metal and fast digital wires away from the source routes: for a source at mid-rail, 13 fF from its route to vdd uses up the rest of the ripple row below 10 MHz (this holds at mid-rail only, and a source near the top of its range already fails that row at ff_hot), and 1 fF from an output to a wire that moves 0.6 V in 1 ns puts 6 % of the current on it while the edge lasts. Drive the digital pins from logic on vdd, and vref from the 1.2 V reference through at most 100 Ohm. Inside the block each enable line crosses the outputs below its own over a vss strip. Even so, on the drawn block an enable edge moves the other outputs by more than on the bank alone, up to the figure in the results table with every enable driven with no source resistance, and with the held enables driven through 1 kOhm a neighbouring output fails the project's 1 % row for a few nanoseconds (see Output enables), so drive the enables stiffly. The fourteen digital pins drive only gates and have no antenna diodes yet (open in `signoff/pending`), so give each one a diode or a jump to a higher metal near the block in your routing.

## Open items

Every row of the specification and every project row is met under the conditions of its bench, as the results table shows. Antenna diodes on the digital pins with an antenna check of the drawn cells, behavioural views for the microcontroller's digital flow, and the noise of the output currents are not built yet, and the LEF marks only part of the supply rings as pins. All four are listed in `signoff/pending`.
