"""Bench figure tests."""

from types import SimpleNamespace

import numpy as np
import pytest

from leeward.bench import (
    BenchError, accuracy_figures, compliance_figures, drift_figures, droop_figures, droop_name,
    emit, enables_figures, isolation_figures, off_figures, one_row, pattern_figures, power_figures,
    psrr_figures, read_droop, ripple_ac_figures, settling_figures,
)
from leeward.measure import MeasurementError
from leeward.spice import SimulationError


def figures_of(pairs):
    return dict(pairs)


@pytest.mark.parametrize("order", [1, -1])
def test_accuracy_worst_output(order):
    currents = (np.array([9.9, 10.0, 10.05, 10.1, 10.15, 10.2, 10.25, 10.4]) * 1e-6)[::order]
    figures = figures_of(accuracy_figures(currents))
    assert figures["error_pct"] == pytest.approx(4.0, rel=1e-9)
    assert figures["src0_ua"] == pytest.approx(currents[0] * 1e6)
    assert figures["snk3_ua"] == pytest.approx(currents[7] * 1e6)
    assert len(figures) == 9


@pytest.mark.parametrize("order", [1, -1])
def test_psrr_worst_output(order):
    time = np.linspace(0, 60e-6, 6001)
    amplitudes = np.array([0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007, 0.008])[::order]
    outputs = [10e-6 * (1 + a * np.sin(2 * np.pi * 100e3 * time)) for a in amplitudes]
    figures = figures_of(psrr_figures(time, outputs))
    assert figures["ripple_pct"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_worst_and_margins(order):
    vdd = 1.8
    voltage = np.round(np.arange(0, 1.85, 0.05), 10)
    slopes = np.array([0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007, 0.008])[::order]
    currents = [10e-6 * (1 + slope * (voltage - 0.9)) for slope in slopes]
    margins = {"mirror_source": 0.21, "cascode_sink": 0.135, "cascode_source": 0.3}
    figures = figures_of(compliance_figures([voltage] + currents[:4], [voltage] + currents[4:],
                                            margins, vdd))

    # Sources see 0.9 V below mid-rail, sinks 0.9 V above
    expected = max(max(slopes[:4]) * 0.9, max(slopes[4:]) * 0.9) * 100
    assert figures["deviation_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["min_margin_mv"] == pytest.approx(135.0)
    assert figures["margin_cascode_source_mv"] == pytest.approx(300.0)


def test_compliance_without_margins():
    voltage = np.linspace(0, 1.8, 19)
    sweep = [voltage] + [1e-5 + 0 * voltage] * 4
    with pytest.raises(BenchError):
        compliance_figures(sweep, sweep, {}, 1.8)


def wave(time, finals, delays, start):
    """Outputs that rise from zero with their own time constants after start."""
    return [np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / delay)))
            for final, delay in zip(finals, delays)]


@pytest.mark.parametrize("order", [1, -1])
def test_settling_worst_output(order):
    time = np.linspace(0, 40e-6, 40001)
    finals = np.array([10.0, 10.1, 9.9, 10.2, 9.8, 10.05, 9.95, 10.3])[::order] * 1e-6
    delays = np.array([0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])[::order] * 1e-6
    outputs = wave(time, finals, delays, 2e-6)
    devices = {"start_selfbias": 50e-9 * np.exp(-time / 5e-6), "start_bank": -3e-9 + 0 * time}
    figures = figures_of(settling_figures(finals, time, outputs, 2e-6, 22e-6, devices))
    assert figures["settle_us"] == pytest.approx(1.2 * np.log(100), rel=1e-3)
    assert figures["final_min_ua"] == pytest.approx(9.8)
    assert figures["final_max_ua"] == pytest.approx(10.3)
    assert figures["end_error_pct"] < 1e-6
    assert figures["start_selfbias_na"] == pytest.approx(50 * np.exp(-22 / 5), rel=1e-3)
    assert figures["start_bank_na"] == pytest.approx(3.0)


def test_settling_unsettled_output_takes_whole_window():
    time = np.linspace(0, 40e-6, 4001)
    finals = np.full(8, 10e-6)
    outputs = wave(time, finals, np.full(8, 0.5e-6), 2e-6)
    outputs[5] = outputs[5] * 0.9
    devices = {"start_selfbias": 0 * time, "start_bank": 0 * time}
    figures = figures_of(settling_figures(finals, time, outputs, 2e-6, 22e-6, devices))
    assert figures["settle_us"] == pytest.approx(38.0)
    assert figures["end_error_pct"] == pytest.approx(10.0, rel=1e-6)


def test_settling_probe_after_run_fails():
    time = np.linspace(0, 15e-6, 1501)
    finals = np.full(8, 10e-6)
    outputs = wave(time, finals, np.full(8, 0.5e-6), 2e-6)
    devices = {"start_selfbias": 0 * time, "start_bank": 0 * time}
    with pytest.raises(MeasurementError, match="outside"):
        settling_figures(finals, time, outputs, 2e-6, 22e-6, devices)


def test_power_subtracts_sources():
    time = np.linspace(0, 20e-6, 201)
    sources = [np.full(time.size, 10e-6)] * 4
    vdd_current = 95e-6 + np.where(time < 10e-6, 50e-6, 0.0)
    figures = figures_of(power_figures(time, vdd_current, sources))
    assert figures["quiescent_ua"] == pytest.approx(55.0, rel=1e-9)


def test_one_row_rejects_several_rows():
    data = {"src0": np.array([1.0, 2.0])}
    with pytest.raises(BenchError, match="one row"):
        one_row(data, ["src0"], "case.dat")
    with pytest.raises(BenchError, match="no column"):
        one_row(data, ["snk0"], "case.dat")


def test_emit_format(capsys):
    emit("code", 16)
    emit("error_pct", 1.0023519)
    emit("ugf_mhz", 1234567.0)
    assert capsys.readouterr().out == "code = 16\nerror_pct = 1.00235\nugf_mhz = 1.23457e+06\n"


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_worst_finger_per_unit(order):
    voltage = np.linspace(0, 1.8, 37)
    sweep = [voltage] + [1e-5 + 0 * voltage] * 4
    values = [("mp0_f0", 0.20), ("mp0_f1", 0.12), ("mp0_f2", 0.18), ("mpc0_f0", 0.30)][::order]
    figures = figures_of(compliance_figures(sweep, sweep, dict(values), 1.8))
    assert figures["margin_mp0_mv"] == pytest.approx(120.0)
    assert figures["margin_mpc0_mv"] == pytest.approx(300.0)
    assert figures["min_margin_mv"] == pytest.approx(120.0)
    assert "margin_mp0_f1_mv" not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_ac_worst_output(order):
    frequency = np.logspace(3, 8, 101)
    peaks = np.array([0.2, 0.3, 0.9, 0.4, 0.1, 0.5, 0.6, 0.7])[::order]
    magnitudes = [peak / 100 * 10e-6 * np.exp(-((np.log10(frequency) - 6) ** 2)) for peak in peaks]
    figures = figures_of(ripple_ac_figures(frequency, magnitudes, [10e-6] * 8))
    assert figures["worst_pct"] == pytest.approx(0.9)
    assert figures["worst_khz"] == pytest.approx(1000.0)
    assert figures["at_100meg_pct"] == pytest.approx(0.9 * np.exp(-4), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_isolation_worst_output_and_edge(order):
    time = np.linspace(0, 26e-6, 26001)
    steps = np.array([1e-8, 2e-8, 5e-8, 3e-8, 1e-8, 4e-8])[::order]
    outputs = []
    for step in steps:
        wave = np.full(time.size, 10e-6)
        for edge, sign in ((10e-6, 1), (20e-6, -1)):
            after = time >= edge
            wave[after] += sign * step * np.exp(-(time[after] - edge) / 1e-6)
        outputs.append(wave)
    figures = figures_of(isolation_figures(time, outputs))
    assert figures["peak_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["at_1us_pct"] == pytest.approx(0.5 * np.exp(-1), rel=1e-2)
    assert figures["at_5us_pct"] < 0.01

    # the first three quiet outputs are sources, the last three sinks
    source_peak, sink_peak = (0.5, 0.4) if order == 1 else (0.4, 0.5)
    assert figures["peak_src_pct"] == pytest.approx(source_peak, rel=1e-3)
    assert figures["peak_snk_pct"] == pytest.approx(sink_peak, rel=1e-3)
    assert figures["at_1us_snk_pct"] == pytest.approx(sink_peak * np.exp(-1), rel=1e-2)


def test_isolation_needs_every_quiet_output():
    time = np.linspace(0, 26e-6, 2601)
    with pytest.raises(BenchError):
        isolation_figures(time, [np.full(time.size, 10e-6)] * 5)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_worst_output_and_span(order):
    temperature = np.linspace(-40, 85, 11)[::order]
    slopes = np.array([-1, -2, -3, -4, -1, -1, -2, -5])[::order] * 1e-4
    outputs = [10e-6 * (1 + slope * (temperature - 27)) for slope in slopes]
    figures = figures_of(drift_figures(temperature, outputs))
    assert figures["error_pct"] == pytest.approx(5e-4 * 67 * 100, rel=1e-9)
    assert figures["span_pct"] == pytest.approx(5e-4 * 125 * 100, rel=1e-9)
    assert figures["cold_error_pct"] == pytest.approx(5e-4 * 67 * 100, rel=1e-9)
    assert figures["hot_error_pct"] == pytest.approx(5e-4 * 58 * 100, rel=1e-9)


def test_drift_sweep_must_reach_both_ends():
    temperature = np.linspace(-40, 60, 9)
    outputs = [np.full(9, 10e-6)] * 8
    with pytest.raises(BenchError):
        drift_figures(temperature, outputs)
    with pytest.raises(MeasurementError):
        drift_figures(np.linspace(-40, 85, 11), [np.r_[np.full(10, 10e-6), np.nan]] * 8)


def droop_run(droops, delays, shifts, nominal=1.8, edge=100e-9, window=40e-6):
    """Supply and outputs for droops given as (level, width at half depth).

    delays[k][j] is output j's recovery time constant after droop k, and shifts[k][j] its
    settled step against the value before droop k, as a fraction.
    """
    time = np.arange(0, 5e-6 + len(droops) * (window + 12e-6), 2e-9)
    points = [(0.0, nominal)]
    supply_ends = []
    start = 5e-6
    for level, width in droops:
        points += [(start, nominal), (start + edge, level), (start + width, level),
                   (start + width + edge, nominal)]
        supply_ends.append(start + width + edge)
        start += width + edge + window
    points.append((time[-1], nominal))
    supply = np.interp(time, *zip(*points))

    outputs = []
    for j in range(8):
        value = np.full(time.size, 10e-6)
        level_now = 10e-6
        for k, end in enumerate(supply_ends):
            settled = level_now * (1 + shifts[k][j])
            after = time >= end
            value[after] = settled * (1 + 0.5 * np.exp(-(time[after] - end) / delays[k][j]))
            level_now = settled
        outputs.append(value)
    return time, supply, outputs


@pytest.mark.parametrize("order", [1, -1])
def test_droop_worst_case_output_and_shift(order):
    droops = [(0.9, 3e-6), (1.2, 1e-6), (1.5, 10e-6)]
    base = np.array([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7])[::order] * 1e-6
    delays = [base, base * 2, base * 0.5]
    shifts = [np.zeros(8), np.array([0, 0, 0.004, 0, 0, 0, -0.003, 0])[::order], np.zeros(8)]
    time, supply, outputs = droop_run(droops, delays, shifts)
    figures = figures_of(droop_figures(time, supply, outputs, 1.8))

    # The slowest output is 1.7 us, twice as slow after the 1.2 V droop
    assert figures["recovery_us"] == pytest.approx(3.4 * np.log(50), rel=2e-3)
    assert figures["recovery_0v90_3us_us"] == pytest.approx(1.7 * np.log(50), rel=2e-3)
    assert figures["recovery_1v50_10us_us"] == pytest.approx(0.85 * np.log(50), rel=2e-3)
    assert figures["shift_pct"] == pytest.approx(0.4, rel=1e-3)
    assert figures["cases"] == 3


def test_droop_name_formats():
    assert droop_name(0.0, 1e-6) == "recovery_0v00_1us_us"
    assert droop_name(1.35, 10.0002e-6) == "recovery_1v35_10us_us"
    assert droop_name(0.9, 2.5e-6) == "recovery_0v90_2p5us_us"


def test_droop_output_still_moving_takes_its_window():
    droops = [(1.2, 3e-6)]
    delays = [np.r_[np.full(7, 1e-6), 30e-6]]
    time, supply, outputs = droop_run(droops, delays, [np.zeros(8)])
    figures = figures_of(droop_figures(time, supply, outputs, 1.8))
    assert figures["recovery_us"] == pytest.approx((time[-1] - 8.1e-6 + 2e-9) * 1e6, rel=1e-3)


def test_droop_same_case_twice():
    droops = [(1.2, 3e-6), (1.2, 3e-6)]
    delays = [np.full(8, 1e-6)] * 2
    time, supply, outputs = droop_run(droops, delays, [np.zeros(8)] * 2)
    with pytest.raises(BenchError, match="both named"):
        droop_figures(time, supply, outputs, 1.8)


def test_droop_missing_or_flat_supply():
    time = np.linspace(0, 50e-6, 5001)
    outputs = [np.full(time.size, 10e-6)] * 8
    with pytest.raises(MeasurementError, match="never falls"):
        droop_figures(time, 1.8 + 0 * time, outputs, 1.8)


def test_droop_reader_missing_and_garbled(tmp_path):
    setup = SimpleNamespace(vdd=1.8)
    path = tmp_path / "droop.dat"
    path.write_text("time src0 src1 src2 src3 snk0 snk1 snk2 snk3\n" + "0 1 1 1 1 1 1 1 1\n")
    with pytest.raises(BenchError, match="no column supply"):
        read_droop(tmp_path, setup, None)
    path.write_text("time supply src0\n0 1.8 x\n")
    with pytest.raises(SimulationError):
        read_droop(tmp_path, setup, None)
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        read_droop(tmp_path, SimpleNamespace(vdd=None), None)


def enable_run(kick=0.005, late=0.0005):
    """Currents and gate lines of an enable run with a known kick on src2."""
    time = np.linspace(0, 155e-6, 155001)
    outputs = []
    for name in ("src0", "src1", "src2", "src3", "snk0", "snk1", "snk2", "snk3"):
        current = np.full(time.size, 10e-6)
        if name in ("src0", "snk0"):
            # off between each disabling edge and the next enabling one
            for off, on in ((5e-6, 65e-6), (80e-6, 110e-6)):
                current[(time >= off) & (time < on)] = 0.0
                settling = time >= on
                current[settling] = 10e-6 * (1 - np.exp(-(time[settling] - on) / 50e-9))
        if name == "src2":
            # a kick at the edge at 65 us, decaying to late at 1 us
            after = time >= 65e-6
            decay = np.log(kick / late) / 1e-6
            current[after] *= 1 + kick * np.exp(-(time[after] - 65e-6) * decay)
        outputs.append(current)
    ramps = {}
    for line in ("src_pass", "src_dump", "snk_pass", "snk_dump"):
        level = np.zeros(time.size)
        high = 0.0
        for edge in (5e-6, 65e-6, 80e-6, 110e-6):
            start = time >= edge
            high = 1.8 - high
            level[start] = high if high else 0.0
            ramp = (time >= edge) & (time < edge + 200e-9)
            progress = (time[ramp] - edge) / 200e-9
            level[ramp] = progress * 1.8 if high else (1 - progress) * 1.8
        ramps[line] = level
    return time, outputs, ramps


def test_enables_kicks_turn_on_and_ramps():
    time, outputs, ramps = enable_run()
    figures = figures_of(enables_figures(time, outputs, ramps))
    assert figures["toggle_peak_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["toggle_1us_pct"] == pytest.approx(0.05, rel=1e-2)
    assert figures["rail_peak_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["railed_peak_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["turn_on_us"] == pytest.approx(50e-9 * np.log(100) * 1e6, rel=1e-2)
    assert figures["ramp_min_ns"] == pytest.approx(160, abs=1.5)
    assert figures["ramp_max_ns"] == pytest.approx(160, abs=1.5)


def test_enables_output_never_settles():
    time, outputs, ramps = enable_run()
    outputs[0] = outputs[0] * (1 + 0.05 * np.sin(2 * np.pi * 1e6 * time))
    with pytest.raises(BenchError, match="not settled"):
        enables_figures(time, outputs, ramps)


def test_enables_gate_line_that_does_not_move():
    time, outputs, ramps = enable_run()
    ramps["snk_dump"] = np.full(time.size, 0.9)
    figures = figures_of(enables_figures(time, outputs, ramps))
    assert figures["ramp_max_ns"] == pytest.approx(2000)
    assert figures["ramp_min_ns"] == pytest.approx(160, abs=1.5)


def test_off_current_worst_pin():
    sweep = np.linspace(0, 1.8, 19)
    live = np.full(sweep.size, 10e-6)
    figures = figures_of(off_figures({"src0": (sweep * 2e-9, live), "snk0": (-sweep * 1e-9, live)}))
    assert figures["off_na"] == pytest.approx(3.6)


def test_off_current_needs_a_live_neighbour():
    sweep = np.linspace(0, 1.8, 19)
    with pytest.raises(BenchError, match="not live"):
        off_figures({"src0": (sweep * 0, np.full(sweep.size, 1e-12))})


def test_patterns_own_enable_and_supply():
    every = np.array([10e-6] * 8 + [150e-6, 110e-6])
    patterns = {"all": every, "sources": every, "sinks": every, "none": every * 1.001}
    for index, name in enumerate(("src0", "src1", "src2", "src3", "snk0", "snk1", "snk2", "snk3")):
        alone = np.zeros(10)
        alone[index] = 10e-6 * (1.002 if name == "snk1" else 1)
        alone[8:] = every[8:]
        patterns[f"only_{name}"] = alone
    figures = figures_of(pattern_figures(patterns))
    assert figures["own_pct"] == pytest.approx(0.2)
    assert figures["vdd_all_ua"] == pytest.approx(150)
    assert figures["block_all_ua"] == pytest.approx(110)
    assert figures["vdd_spread_pct"] == pytest.approx(0.1)


def test_patterns_need_live_outputs():
    every = np.array([10e-6] * 7 + [0.0, 150e-6, 110e-6])
    with pytest.raises(BenchError, match="not live"):
        pattern_figures({"all": every})
