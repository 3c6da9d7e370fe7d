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
