# Design failures

Each entry is a failure met while the circuit or its testbenches were built, with its cause and the fix. Figures are from schematic runs of the named bench.

## Output bank

### Mirror units pushed deep into saturation
The first `vcp` replica diode (MPCR, pfet_01v8_lvt W = 0.5 um, L = 2 um) was so dense that it set VSD(MP) near 0.52 V at tt (`compliance`, first operating point, margin 0.36 V). That leaves the source cascodes too little headroom near VDD - 0.45 V. The diode was widened until VSD(MP) came near VDSAT + 100 mV.

### Source compliance missed at ff_hot, 1.31 %
With pfet_01v8 units of W = 40 um, L = 4 um and LVT cascodes of W = 20 um, L = 0.5 um, the source outputs lost 1.31 % at VDD - 0.45 V at ff_hot (`compliance`, first attempt on the limit). The cascode ran out of VSD there, because VSD(MP) rose from 0.27 V at ss_cold to 0.39 V at ff_hot. The mirror unit was made wider (W/L = 20), the cascode longer and wider (W = 80 um, L = 1 um), and the replica diode was given the cascode's own length (L = 1 um) so that its threshold tracks the cascode's. The spread of the unit's margin over the three corners fell from 85 mV to about 40 mV, and the worst source deviation is now 0.54 % at ff_hot.

### Matching missed, 0.567 %
With 180 um² PMOS units (W = 60 um, L = 3 um) and 100 um² NMOS units, the mean spread of 30 mismatch samples at tt was 0.567 % against the 0.5 % limit (`signoff run`, first full run). The wide PMOS unit runs near weak inversion (gm/I about 11 /V), which raises its current error per mV of threshold. Both units were doubled in area, to W = 80 um, L = 4 um (PMOS) and W = 30 um, L = 7 um (NMOS), with the quarter and replica devices scaled to match. The spread fell to 0.416 % (`signoff sim ... matching --corner tt`). The larger gate load on `gp` lowered the phase margin from 77 to 64 degrees at ff_hot, which is still inside the 55 degree limit.

## Testbenches

### Trim code wrong in the start-up bench
The start-up bench drives the trim pins from B-sources that follow VDD. Their bit expressions were written inline in braces, and ngspice substituted them without parentheses, so the pins reached 16 V and the bench ran at code 31. The bits are now `.param` values (bit0 to bit4) that each bench multiplies.

### Output currents rang with trapezoidal integration
The wake-up bench showed every sink output alternating by about 1 % from one time step to the next, so it never settled. This is trapezoidal ringing on the current of the PMOS diode loads, not circuit behaviour. Every transient bench now uses `.options method=gear`, after which the outputs settle exactly onto the operating point.

### Loop gain read 2 % high
A zero-ohm resistor placed in series with the Tian probe is not a short in ngspice, so the check circuit read a loop gain of 92.9 where 90.9 was expected. The probe is now placed with no series element, and the same check reads 90.90.

## Self-biased reference

### No restart after power-down without the start-up device
An earlier selfbias, with its start-up device removed, still started on a VDD ramp but stayed dead after pd fell (block testbench `benches/blocks/leeward_selfbias.spice`). The start-up device stays, and its sensing inverter is enabled only while pd is low.

### Spurious current after pd edges
The block testbench showed about 0.1 uA decaying over tens of microseconds after each pd edge, which made the block look unsettled. It is the same trapezoidal artefact as above and disappears with `method=gear`.
