Design review
=============

The plan was reviewed before design work started, and a second set of cases
was worked through it later. Each finding below was checked against the
circuit as built. The last column names the bench, row or run that shows it
now. The start-up, margin and power-down bounds are rows of the project's own
configuration rather than goals, because ``signoff`` bounds only the figures
of rows. Figures come from ``signoff run signoff/leeward_bias.toml`` on the
schematic netlists unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Cascode-bias replicas at the output's own current density put ``vcp``
       at ``gp``, so every PMOS mirror unit sits in triode and compliance and
       matching collapse.
     - high
     - ``vcp`` and ``vcn`` are set by current density. Each side has a diode
       replica of its cascode (same flavour, same L) running several times
       denser than the cascode, stacked on a triode replica of the mirror unit
       that is twice as wide as its 2.5 uA needs.
     - ``compliance`` row at every corner, and the project row
       ``saturation_margin`` of at least 50 mV on every mirror unit and
       cascode.
   * - 2
     - pfet_01v8 cascodes leave no headroom at ss_cold and 1.62 V, because
       the cascode gate would have to sit near ground.
     - high
     - MPC0 to MPC5, the quarter and sense cascodes and the ``vcp`` replica
       diode are pfet_01v8_lvt. The mirror units stay pfet_01v8 for matching.
     - ``compliance`` and ``accuracy`` at ss_cold.
   * - 3
     - The ripple budget added the loop gain in phase, but at 100 kHz the loop
       gain is already at -90 degrees, so the first budget gave about 1.07 %.
     - high
     - The OTA gain at 100 kHz is sized with the loop gain in quadrature. The
       loop gain at 100 kHz is about 40 at tt, and the loop unity-gain
       frequency is printed beside the phase margin.
     - ``psrr`` row at every corner, ``psrr_stretch`` printed, ``ugf_mhz``
       printed by the ``stability`` bench.
   * - 4
     - A 15 uA second stage puts the ``gp`` pole too close to the loop
       unity-gain frequency with about 6.5 pF of mirror gates on ``gp``.
     - high
     - The second stage runs at 30 uA from 12 bias units, with M5 at twelve
       times the mirror-load density.
     - ``stability`` row at every corner.
   * - 5
     - Code 0 sat on the 8.0 uA trim limit, and the resistor heads were not
       counted.
     - medium
     - Every ladder and R_fixed device is one res_high_po unit (w = 1.41 um,
       l = 2.8 um, about 0.92 kOhm with its heads). R_fixed is 52 units.
     - ``trim_low`` and ``trim_high`` rows.
   * - 6
     - Settling alone does not show that the start-up devices turn off, and a
       bank start-up that senses the NMOS gate line can release with no
       current.
     - medium
     - The bank start-up senses a 0.5 uA replica of the PMOS output branch
       (gate on ``gp``, cascode on ``vcp``) into an NMOS diode. Both start-up
       devices' drain currents are printed 20 us after every event.
     - project rows ``startup_selfbias_off``, ``startup_bank_off``,
       ``wakeup_selfbias_off`` and ``wakeup_bank_off``, each under 25 nA.
   * - 7
     - The drawn bank's own analog configuration would fail the lock check.
     - none
     - Not a fault. Only the models configuration includes the locked limits.
       The bank's analog configuration comes with its layout.
     - lock check, once the bank is drawn.
   * - 8
     - Start-up and wake-up compare each output with its own last value, so a
       generator that stays dead, or one still drifting at the end of the
       run, passes.
     - high
     - The final value is the live operating point at the same corner, code
       and load. The benches print its smallest and largest output and the
       error of the last transient sample against it. An output still outside
       1 % at the last sample reports the whole window as its settling time.
     - project rows ``startup_live_low``, ``startup_live_high``,
       ``startup_end`` and the same three for wake-up. A scratch copy with
       the bank start-up gate tied to ground stays dead after pd falls and
       after the ramp: both benches report 50 us and an end error of 100 %
       at tt (``python3 -m leeward.bench`` with ``--root`` on the copy, for
       ``wakeup`` and ``startup``, schematic).
   * - 9
     - A mirror replica in saturation feeding a current sink sets no firm
       ``vcp``, and quarter-size units add mismatch that compliance without
       mismatch never sees.
     - medium
     - Both mirror replicas (MPR, MNR) are in triode, gated from the mirror
       line and twice the width their current needs. The dense diode supplies
       the rest of the drop.
     - project row ``compliance_mismatch``, compliance on mismatch samples at
       tt.
   * - 10
     - Nothing shows that power-down turns anything off. A wrong pd polarity
       passes wake-up with 0 us, and a floating OTA second-stage gate lets
       the supply feed the ``gp`` clamp.
     - medium
     - The OTA clamps its second-stage gate to ground in power-down. The
       wake-up bench reads every output and the VDD current 0.5 us before pd
       falls.
     - project rows ``pd_outputs_off`` (10 nA) and ``pd_supply_off``
       (500 nA) at every corner. A scratch copy with pd tied low inside the
       top level settles in 0 us but reads 9984 nA on the outputs and
       147 uA of VDD current before pd falls, at tt (schematic).
   * - 11
     - Every leaf schematic was typed out from a Python table as a grid of
       devices with a label on every pin, so none showed its circuit or could
       be edited in xschem.
     - medium
     - The selfbias, OTA and bank are drawn by hand, with supplies at the top
       and bottom and labels only for the long lines. The resistor strings of
       ``leeward_rref`` and ``leeward_divider`` are typed out, by
       ``xschem/rref_string.py`` and ``xschem/divider_string.py`` (the
       divider since row 19).
     - netgen's lvs of each new netlist against the netlist of the typed-out
       schematics before any design change: all five leaves "Circuits match
       uniquely" (commit "Draw the leaf schematics by hand").
   * - 12
     - The matching deck divided the sum of squares by the number of outputs,
       which reads the spread about 7 % low.
     - low
     - The deck takes the sample standard deviation (n - 1 = 7).
     - ``matching`` row, 30 samples.
   * - 13
     - The trim step is about 1.5 % of the current, where the specification
       asks for about 1.25 %.
     - low
     - Kept. Thirty-one steps must span the locked 8.0 to 12.0 uA, which needs
       at least 1.34 % a step, and the present ladder leaves 2.1 % of margin
       at code 0 (7.83 uA) and 3.7 % at code 31 (12.44 uA). Half a step, the
       largest error the trim leaves, is 0.75 % against the 3 % limit.
     - ``trim_low``, ``trim_high`` and ``accuracy`` rows.
   * - 14
     - The selfbias port ``vbn`` fed nothing.
     - low
     - ``vbn`` now sets the release current of the filter bypass in the bank.
     - ``startup`` and ``wakeup`` rows.
   * - 15
     - Every output unit hung on the loop's own node ``gp``, so from about
       1 MHz to 30 MHz a VDD ripple moved the source outputs by several
       percent, in the band where the CPU switches.
     - high
     - MP1 to MP4 take their gates from ``gpf`` and MN1 to MN4 from ``vgnf``,
       each through about 300 kOhm of res_high_po with a MOS capacitor,
       outside the loop. MP0, MP5, both cascode-bias branches and the start-up
       sense stay on ``gp`` and ``vgn``. ``vcp`` and ``vcn`` are decoupled to
       their rails.
     - project row ``ripple_band`` (``ripple_ac`` bench, 1 kHz to 100 MHz),
       ``psrr`` and ``psrr_stretch``.
   * - 16
     - A filtered line settles through its RC after start-up and wake-up,
       which left too little of the 20 us.
     - medium
     - A transmission gate across each filter resistor is closed while ``pd``
       is high or the bank start-up runs, and a slow node ``hold`` keeps it
       closed until a few microseconds after the loop current flows. ``hold``
       also rises with VDD on a supply ramp.
     - ``startup`` and ``wakeup`` rows at every corner, and the crossing
       ``ss_hot_high_rc`` (85 C, res high) in ``doc/crossings.md``.
   * - 17
     - The pd clamp of ``gpf`` leaks through 300 kOhm at 85 C and shifts the
       source outputs by 1 %.
     - medium
     - The clamp is pfet_01v8_hvt, W = 0.42 um, L = 1 um.
     - ``accuracy`` and ``wakeup_live_low`` rows at ff_hot.
   * - 18
     - In the drawn bank the output tracks ran side by side at close pitch,
       with 19 fF from ``rtop`` to ``src0`` and between neighbouring sources
       and 13 fF between neighbouring sinks, so an edge on one output reached
       its neighbour and the loop's ripple on ``rtop`` reached ``src0``.
     - high
     - vss shield tracks run between the output tracks, each output track
       covers only its own columns, and the sinks leave in an order that no
       drain stub crosses. Output-to-output coupling is under 0.1 fF and
       every output has under 10 fF to vdd. The inner-node coupling that
       kept ``isolation_peak`` near 2 % is finding 20.
     - project rows ``ripple_band``, ``isolation_peak`` and
       ``isolation_1us`` on the extracted bank.
   * - 19
     - After the 27 C trim the current fell by 0.038 %/K, because three
       quarters of the ladder is res_high_po body (0.514e-3/K) and the two
       equal divider legs cancel their own coefficient. Over -40 to 85 C the
       worst output left 10 uA by 3.26 % at ss.
     - low (stretch row)
     - The divider's upper leg is 156 short units (W = 0.69 um, L = 0.5 um),
       about half contact head, which the kit's combined model library
       gives no temperature coefficient, and the lower leg four long units
       whose L makes both legs equal at 27 C. The kit's other ngspice library
       gives the head tc1 = -4.3e-4 and tc2 = 12e-6 per kelvin, and there the
       divider and ladder alone give -3.1 % at -40 C and -2.2 % at 85 C
       against 27 C, so the offset holds only for the combined library that
       every bench loads (``doc/failures.md``). vhalf then rises by about 0.013 %/K and the current's
       coefficient falls to about 0.025 %/K. The ratio is 0.50002 at tt and
       0.4994 and 0.4992 at ss_cold and ff_hot (divider block deck of the
       model bench, schematic), so the trim's reach is unchanged. The ratio's
       random error is common to all outputs and trimmed out.
     - project stretch row ``drift`` (``drift`` bench) at every corner, and
       ``trim_low``, ``trim_high`` and ``accuracy``.
   * - 20
     - A 1 ns edge on one output reached the others through the inner nodes
       (17.8 fF between neighbouring inner tracks, 0.22 fF from each output
       to every other inner node), while the ``vcp`` decoupling, a pfet_01v8
       in depletion, gave the line only 2.4 to 2.7 pF. The peak was 2.11 to
       2.26 %, and more of the same decoupling raised it.
     - high
     - Rail shields between the inner tracks, li risers under grounded m1
       screens across the output channel, inner nodes joined beyond the
       last unit column, and MCCP as pfet_01v8_lvt of 960 um2 at L = 2 um,
       inverted at every corner, which gives ``vcp`` 7.4 pF.
     - project rows ``isolation_peak`` and ``isolation_1us`` on the
       extracted bank, with ``peak_src_pct`` and ``peak_snk_pct`` printed.
   * - 21
     - A droop of VDD to 0.9 to 1.2 V for a few microseconds does not reset
       the block but leaves the bypass open while the loop is out of
       regulation, so ``gpf`` and ``vgnf`` lag their source lines by 0.1 to
       0.7 V and settle through R_f·C_f. The outputs took 21 to 25 us to
       come back within 1 % at tt, ss_cold, ff_hot and 85 C with res high
       (extracted).
     - high
     - A detector pulls ``hold`` high beside MBYS. Four current comparators
       set a loop copy on a filtered line against a copy on the other
       polarity's source line (PMOS on ``gpf`` against NMOS on ``vgn``, PMOS
       on ``gp`` against NMOS on ``vgnf``), one for each direction, and trip
       at 55 to 120 mV. Two series NMOS on ``rtop`` pull the same node when
       the loop has lost regulation. A limiter on ``gpf`` feeds ``hold``
       with about 0.6 uA, so a single supply spike cannot close the bypass.
       Only gates sit on ``gpf`` and ``vgnf``.
     - project rows ``droop_recovery`` and ``droop_shift`` (``droop``
       bench) at every corner, and the crossing ``ss_hot_high_rc``.
   * - 22
     - The matching row read 0.453 % on the extracted bank against 0.401 %
       on the bank's schematic with the same 30 seeds, as if extraction
       cost matching, and another draw of seeds could move a 30-sample mean
       by several hundredths of a percent.
     - medium
     - No loss from extraction. 100 draws gave 0.428 % (per-sample standard
       deviation 0.144 %) on the schematic and 0.466 % (0.172 %) extracted,
       1.7 standard errors apart. The kit draws each instance's threshold
       with a spread of A/sqrt(W·L·mult), where W is the total width and nf
       does not enter, so one device of eight fingers and eight one-finger
       devices spread alike (0.448 % against 0.440 % on 300 copies of a
       unit). The extracted netlist has more instances in another order, so
       each seed gives it other values. The PMOS units, two thirds of the
       variance, are now W = 64 um, L = 6 um (gm/I 10.8 /V), and the NMOS
       units W = 30 um, L = 9 um.
     - ``matching`` row: 0.343 % (30 samples), 0.315 % with ``--seed 2``,
       0.337 % on 100 draws with a per-sample standard deviation of
       0.120 %, extracted.
   * - 23
     - The larger units and the droop detector took the phase margin at
       ss_cold with low passives from 61.9 to 55.4 degrees, because the
       wiring on ``rtop`` grew from 80 to 119 fF.
     - medium
     - The OTA's nulling resistor is 4.8 kOhm (L = 20 um), which moves the
       Miller zero towards the crossover.
     - ``stability`` row, and the stability runs of ``make crossings``:
       66.2 degrees at worst.
   * - 24
     - LVS of the whole drawn block would fail on the estimated wire loads,
       which the top level carries as ideal capacitors.
     - high
     - The loads moved into ``spice/leeward_loads.spice``, which
       ``leeward/loads.py`` writes from Magic's extraction of the top
       level's own wiring (``make loads``). Every bench instantiates
       ``leeward_bias_loaded`` from it, the stability deck instantiates the
       loads subcircuit, and ``spice/leeward_bias.spice`` holds only the
       leaves.
     - LVS of ``signoff/leeward_top.toml`` (516 devices and 25 ports
       match), and its ``rebuilt`` check of the committed loads against a
       fresh build.
   * - 25
     - No bench judges the top-level output routes. 13 fF from a source
       route to VDD would use up the rest of the ripple row below 10 MHz,
       and 1 fF between two outputs is 6 % of the current at a 0.6 V/ns
       edge.
     - medium
     - The outputs leave the bank straight to the left edge on m2 between
       vss shields that are tied to the vss ring, with no VDD metal beside
       them (0.012 fF from each source route to VDD in the extraction of the
       top level's wiring). Where the rtop and enable lines cross them, the
       outputs run on m1 under a vss strip.
     - ``ripple_band``, ``isolation_peak`` and ``isolation_1us`` of
       ``signoff/leeward_top.toml``, on the whole block extracted flat at
       tt, ss_cold and ff_hot.
   * - 26
     - A stage that powers down rails its output, and the other outputs move
       for microseconds: with src0 pulled to VDD and snk0 to ground through
       100 ns edges while enabled, the other outputs move by 14.4 % at the
       peak, 10.6 % 1 us later and 3.7 % 5 us later, and by 15.8 % when the
       pins return (tt, extracted). The unit's channel charge lands on
       ``gpf`` or ``vgnf``, which only the filter restores, and no clamp can
       act outside the compliance range without drawing current inside it.
     - high
     - Per-output enables steer each output's current to a dump, with every
       unit and cascode on at all times. The datasheet tells you to disable
       an output before its stage powers down, and gives the figures above.
     - ``enables`` bench: the railed-while-enabled figures are printed, and
       the project rows ``enable_rail_peak`` and ``enable_rail_1us`` bound a
       disabled pin pulled to its far rail and back (0.0011 % and 0.0004 %
       at worst).
   * - 27
     - A fast enable edge would step the cascode's drain by up to
       VDD − 0.45 V in a fraction of a nanosecond, and a gap with both
       switches off would let the drain float and the stack leave
       saturation.
     - high
     - Crossed NOR gates (NAND gates for a sink) drive each switch pair, so
       a switch opens only once the other is closed. Long pull-ups and
       pull-downs into a MOS capacitor on each gate line give ramps of 134 to
       264 ns, and the dump holds the drain near mid-rail.
     - Project rows ``enable_toggle_peak`` (0.097 %) and
       ``enable_toggle_1us`` (0.064 %), both at ff_hot, and
       ``enable_ramp_short`` and ``enable_ramp_long`` at every corner.
   * - 28
     - Off switches leak past 10 nA at ff_hot. A transmission gate's off
       half has VGS = 0, and a short LVT pass switch (W = 8 um,
       L = 0.5 um) leaked 93 nA with its pin at VDD.
     - high
     - One pass device per output: a pfet_01v8_lvt of W = 8 um, L = 1.5 um
       for a source, reverse-biased when off over the whole compliance range,
       and an nfet_01v8 for a sink.
     - Project row ``enable_off_current``: 3.73 nA at ff_hot with the pin
       swept from 0 to VDD. ``pd_outputs_off`` stays at 0.048 nA.
   * - 29
     - The pass switch of a source adds well capacitance on VDD to the
       output path. Its channel and junctions in the N-well on VDD raised the
       ripple at 10 MHz on the sources from 0.21 % to 0.45 % (tt,
       schematic) and the row to 0.76 % (ff_hot, extracted).
     - medium
     - Each source pass switch sits in an n-well of its own, fed from VDD
       through a long PMOS and held to vss by 0.4 pF, one island for each
       output so that the wells do not couple the outputs.
     - ``ripple_band`` row with every enable high: 0.61 % at worst
       (ss_cold), against 0.60 % before the enables.
   * - 30
     - Disabled outputs would push the quiescent current over the power row,
       because their current is no longer delivered.
     - medium
     - The power row is judged with every output enabled and delivering. A
       disabled output's current flows into the dump, so the current that
       the block and its next stages draw from VDD is the same for every
       pattern, and ``pd`` is the power switch.
     - ``power`` row (67.9 uA). The ``enables`` bench prints the VDD
       current for each pattern (147.7 to 147.8 uA at tt with the next
       stages, 0.06 % apart at worst), and the block's own current.
   * - 31
     - Full-swing enable lines inside the array would couple onto ``gpf``
       and ``vgnf``, where 1 fF leaves about 0.1 % on the other outputs
       1 us later.
     - medium
     - The steering cells and their drivers form a column at the bank's
       output edge. Each enable and its complement run as a pair between
       vss shields, and no steering line comes near ``gpf``, ``vgnf``,
       ``vcp`` or ``vcn``.
     - ``enables`` bench on the extracted bank (``enable_toggle_1us``,
       0.064 %), and LVS and DRC of ``signoff/leeward_bank.toml``.
   * - 32
     - Datasheet ripple and enable claims outran their benches (outputs at
       mid-rail, stiff enables).
     - medium
     - Narrowed, as the specification binds neither. A source near
       vdd − 0.45 V, or held enables through 1 kOhm, exceed 1 %.
     - ``ripple_ac``, ``enables``.
