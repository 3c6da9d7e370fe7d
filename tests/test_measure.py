"""Measurement tests."""

import numpy as np
import pytest

from leeward.measure import (
    MeasurementError, ac_ripple_pct, compliance_deviation_pct, droop_recovery, edge_deviation_pct,
    phase_margin, ripple_at_pct, ripple_pct, settle_time, spread_pct, supply_droops, tail_mean,
    value_at, window_mean, worst_error_pct,
)

BAD_ARRAYS = [None, [], [1e-5, np.nan], [1e-5, np.inf], ["a", "b"], [[1e-5, 1e-5]]]


# worst_error_pct

def test_worst_error_known():
    currents = np.array([9.8, 10.1, 10.3]) * 1e-6
    assert worst_error_pct(currents) == pytest.approx(3.0, rel=1e-9)
    assert worst_error_pct(currents[::-1]) == pytest.approx(3.0, rel=1e-9)


def test_worst_error_below_target():
    currents = np.array([10.2, 9.6, 10.1]) * 1e-6
    assert worst_error_pct(currents) == pytest.approx(4.0, rel=1e-9)
    assert worst_error_pct(currents[::-1]) == pytest.approx(4.0, rel=1e-9)


def test_worst_error_other_target():
    assert worst_error_pct([21e-6, 19.5e-6], target=20e-6) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("currents", BAD_ARRAYS)
def test_worst_error_bad_input(currents):
    with pytest.raises(MeasurementError):
        worst_error_pct(currents)


# ripple_pct

def ripple_wave(early_amplitude, late_amplitude):
    """Non-uniform time with a larger ripple before 20 us than after."""
    generator = np.random.default_rng(5)
    time = np.sort(np.concatenate([[0.0, 80e-6], generator.uniform(0, 80e-6, 4000)]))
    amplitude = np.where(time < 20e-6, early_amplitude, late_amplitude)
    ripple = amplitude * np.sin(2 * np.pi * 100e3 * time + 0.3)
    harmonic = 0.002 * np.cos(2 * np.pi * 200e3 * time)
    return time, 10e-6 * (1 + ripple + harmonic)


def test_ripple_known():
    time, current = ripple_wave(0.05, 0.004)
    assert ripple_pct(time, current, 100e3, 5) == pytest.approx(0.4, rel=0.01)


def test_ripple_uses_last_periods_only():
    time, current = ripple_wave(0.004, 0.001)
    assert ripple_pct(time, current, 100e3, 5) == pytest.approx(0.1, rel=0.02)


def test_ripple_scales_with_offset():
    time, current = ripple_wave(0.004, 0.004)
    doubled = current + 10e-6 * (1 + 0 * time)
    assert ripple_pct(time, doubled, 100e3, 5) == pytest.approx(0.2, rel=0.01)


def test_ripple_run_too_short():
    time = np.linspace(0, 30e-6, 300)
    with pytest.raises(MeasurementError, match="shorter"):
        ripple_pct(time, 1e-5 + 0 * time, 100e3, 5)


@pytest.mark.parametrize("current", BAD_ARRAYS + [[1e-5] * 3])
def test_ripple_bad_input(current):
    time = np.linspace(0, 80e-6, 2)
    with pytest.raises(MeasurementError):
        ripple_pct(time, current, 100e3, 5)


# settle_time

def settle_grid():
    return np.linspace(0, 20e-6, 20001)


def test_settle_rising_exponential():
    time = settle_grid()
    value = np.where(time < 2e-6, 0.0, 10e-6 * (1 - np.exp(-(time - 2e-6) / 1e-6)))
    seconds, settled = settle_time(time, value, 10e-6, 0.01, 2e-6)
    assert settled
    assert seconds == pytest.approx(np.log(100) * 1e-6, rel=1e-3)


def test_settle_falling_exponential():
    time = settle_grid()
    value = 10e-6 * (1 + 0.5 * np.exp(-(time - 2e-6) / 1e-6))
    seconds, settled = settle_time(time, value, 10e-6, 0.01, 2e-6)
    assert settled
    assert seconds == pytest.approx(np.log(50) * 1e-6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.5, 0.015), (0.015, 0.5)])
def test_settle_takes_last_exit(first, second):
    time = settle_grid()
    value = np.full(time.size, 10e-6)
    value[(time >= 5e-6) & (time < 6e-6)] *= 1 + first
    value[(time >= 9e-6) & (time < 11e-6)] *= 1 - second
    seconds, settled = settle_time(time, value, 10e-6, 0.01, 2e-6)
    assert settled
    assert seconds == pytest.approx(11e-6 - 2e-6, abs=2e-9)


@pytest.mark.parametrize("samples", [[0.5, 0.95, 1.0, 1.0], [1.5, 1.05, 1.0, 1.0]])
def test_settle_interpolates_crossing(samples):
    # On a coarse grid the band edge is met 0.8 of the way from 1 us to 2 us
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    seconds, settled = settle_time(time, np.array(samples) * 10e-6, 10e-6, 0.01, 0.0)
    assert settled
    assert seconds == pytest.approx(1.8e-6, rel=1e-9)


def test_settle_ignores_excursion_before_start():
    time = settle_grid()
    value = np.full(time.size, 10e-6)
    value[time < 3e-6] = 0.0
    assert settle_time(time, value, 10e-6, 0.01, 4e-6) == (0.0, True)


def test_settle_unsettled_at_end():
    time = settle_grid()
    value = np.full(time.size, 10e-6)
    value[time > 15e-6] = 10.5e-6
    seconds, settled = settle_time(time, value, 10e-6, 0.01, 2e-6)
    assert not settled
    assert seconds == pytest.approx(18e-6, rel=1e-12)


def test_settle_negative_final():
    time = settle_grid()
    value = -10e-6 * (1 - np.exp(-time / 1e-6))
    seconds, settled = settle_time(time, value, -10e-6, 0.01, 0.0)
    assert settled
    assert seconds == pytest.approx(np.log(100) * 1e-6, rel=1e-3)


@pytest.mark.parametrize("value", BAD_ARRAYS + [[1e-5] * 3])
def test_settle_bad_input(value):
    with pytest.raises(MeasurementError):
        settle_time(np.linspace(0, 1e-6, 2), value, 1e-5, 0.01, 0.0)


def test_settle_start_outside_run():
    time = settle_grid()
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(time, 1e-5 + 0 * time, 1e-5, 0.01, 30e-6)


# phase_margin

def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_crossing(loop, low, high):
    """Unity-gain frequency by bisection, and the phase margin there."""
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + np.degrees(np.angle(loop(low))), low


def test_phase_margin_two_pole():
    frequency = np.logspace(1, 8, 351)
    margin, unity = phase_margin(frequency, two_pole(frequency))
    expected_margin, expected_unity = exact_crossing(two_pole, 1e3, 1e8)
    assert expected_margin == pytest.approx(51.9, abs=0.1)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_phase_margin_near_single_pole():
    frequency = np.logspace(1, 8, 351)
    loop = lambda f: two_pole(f, gain=100.0, first=1e3, second=1e7)
    margin, unity = phase_margin(frequency, loop(frequency))
    expected_margin, expected_unity = exact_crossing(loop, 1e3, 1e8)
    assert expected_margin > 80
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_phase_margin_three_poles_past_180():
    # The phase wraps past -180 degrees before the crossing, so the margin
    # is negative and the unwrapping must hold it there
    frequency = np.logspace(1, 8, 701)
    loop = lambda f: two_pole(f, gain=1e4, first=1e3, second=1e5) / (1 + 1j * f / 2e5)
    margin, unity = phase_margin(frequency, loop(frequency))
    _, expected_unity = exact_crossing(loop, 1e3, 1e8)
    poles = np.array([1e3, 1e5, 2e5])
    expected_margin = 180 - np.degrees(np.sum(np.arctan(expected_unity / poles)))
    assert expected_margin < 0
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_phase_margin_first_crossing():
    frequency = np.logspace(1, 8, 351)
    loop = two_pole(frequency)
    magnitude = np.abs(loop)
    # Lift the gain back above 1 well after the first crossing
    loop = np.where(frequency > 1e7, loop * 1e3, loop)
    assert np.any(np.abs(loop[frequency > 1e7]) > 1) and magnitude[-1] < 1
    margin, unity = phase_margin(frequency, loop)
    assert unity == pytest.approx(exact_crossing(two_pole, 1e3, 1e8)[1], rel=2e-3)


def test_phase_margin_wrong_sign():
    frequency = np.logspace(1, 8, 351)
    with pytest.raises(MeasurementError, match="sign"):
        phase_margin(frequency, -two_pole(frequency))


def test_phase_margin_starts_below_one():
    frequency = np.logspace(1, 8, 351)
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin(frequency, two_pole(frequency, gain=0.5))


def test_phase_margin_never_crosses():
    frequency = np.logspace(1, 4, 100)
    with pytest.raises(MeasurementError, match="never"):
        phase_margin(frequency, two_pole(frequency, first=1e6, second=1e7))


@pytest.mark.parametrize("loop", [None, np.ones(351), np.full(351, np.nan + 0j), np.ones(10) + 0j])
def test_phase_margin_bad_input(loop):
    with pytest.raises(MeasurementError):
        phase_margin(np.logspace(1, 8, 351), loop)


# compliance_deviation_pct

def compliance_curve(voltage, slope):
    """10 uA at 0.9 V, a slope in parts per volt, and a steep droop above 1.4 V."""
    current = 10e-6 * (1 + slope * (voltage - 0.9))
    return current * np.where(voltage > 1.4, 1 - 0.5 * (voltage - 1.4), 1)


@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_compliance_known(slope):
    # The range ends at 1.35 V, between the 0.1 V points, and the droop above
    # 1.4 V lies outside it
    voltage = np.round(np.arange(0, 1.85, 0.1), 10)
    current = compliance_curve(voltage, slope)
    result = compliance_deviation_pct(voltage, current, 0.9, 0.0, 1.35)
    assert result == pytest.approx(0.9, rel=1e-6)
    assert compliance_deviation_pct(voltage[::-1], current[::-1], 0.9, 0.0, 1.35) == pytest.approx(0.9, rel=1e-6)


def test_compliance_high_end_worse():
    voltage = np.round(np.arange(0, 1.85, 0.05), 10)
    current = 10e-6 * (1 + 0.02 * (voltage - 0.9))
    assert compliance_deviation_pct(voltage, current, 0.9, 0.45, 1.8) == pytest.approx(1.8, rel=1e-6)


def test_compliance_interior_bump():
    voltage = np.round(np.arange(0, 1.85, 0.05), 10)
    current = np.full(voltage.size, 10e-6)
    current[np.isclose(voltage, 0.3)] = 10.25e-6
    assert compliance_deviation_pct(voltage, current, 0.9, 0.0, 1.35) == pytest.approx(2.5, rel=1e-6)
    assert compliance_deviation_pct(voltage, current, 0.9, 0.45, 1.8) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("current", [[10e-6, 10e-6, 12e-6], [12e-6, 10e-6, 10e-6]])
def test_compliance_end_between_points(current):
    voltage = np.array([0.0, 0.9, 1.8])
    current = np.array(current)
    expected = 10.0 if current[-1] > current[0] else 0.0
    assert compliance_deviation_pct(voltage, current, 0.9, 0.45, 1.35) == pytest.approx(10.0, rel=1e-9)
    assert compliance_deviation_pct(voltage, current, 0.9, 0.9, 1.35) == pytest.approx(expected, abs=1e-9)


def test_compliance_range_not_covered():
    voltage = np.linspace(0.2, 1.8, 17)
    with pytest.raises(MeasurementError, match="cover"):
        compliance_deviation_pct(voltage, 1e-5 + 0 * voltage, 0.9, 0.0, 1.35)


def test_compliance_rounded_end_accepted():
    voltage = np.array([0.0, 0.81, 1.61999999])
    current = np.array([10.1e-6, 10e-6, 9.9e-6])
    assert compliance_deviation_pct(voltage, current, 0.81, 0.45, 1.62) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("current", BAD_ARRAYS + [[1e-5] * 3])
def test_compliance_bad_input(current):
    with pytest.raises(MeasurementError):
        compliance_deviation_pct([0.0, 1.8], current, 0.9, 0.0, 1.35)


# spread_pct

def test_spread_known():
    currents = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-5
    assert spread_pct(currents) == pytest.approx(np.sqrt(1.25) / 2.5 * 100, rel=1e-12)
    assert spread_pct(currents[::-1]) == pytest.approx(44.72136, rel=1e-6)


def test_spread_equal_outputs():
    assert spread_pct([1e-5] * 8) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("currents", BAD_ARRAYS + [[1e-5, -1e-5]])
def test_spread_bad_input(currents):
    with pytest.raises(MeasurementError):
        spread_pct(currents)


# value_at

def test_value_at_interpolates():
    time = np.array([0.0, 1e-6, 3e-6])
    value = np.array([0.0, 2.0, -2.0])
    assert value_at(time, value, 0.5e-6) == pytest.approx(1.0)
    assert value_at(time, value, 2.5e-6) == pytest.approx(-1.0)
    assert value_at(time, value, 3e-6) == pytest.approx(-2.0)


def test_value_at_outside_run():
    with pytest.raises(MeasurementError, match="outside"):
        value_at([0.0, 1e-6], [1.0, 2.0], 1.5e-6)


@pytest.mark.parametrize("value", BAD_ARRAYS + [[1.0] * 3])
def test_value_at_bad_input(value):
    with pytest.raises(MeasurementError):
        value_at([0.0, 1e-6], value, 0.5e-6)


def test_value_at_time_going_back():
    with pytest.raises(MeasurementError, match="decrease"):
        value_at([0.0, 2e-6, 1e-6], [1.0, 2.0, 3.0], 0.5e-6)


# tail_mean

def test_tail_mean_ramp_on_uneven_grid():
    time = np.array([0.0, 3.0, 7.5, 8.7, 9.2, 10.0])
    assert tail_mean(time, 2 * time, 0.2) == pytest.approx(18.0, rel=1e-12)


def test_tail_mean_weights_by_time():
    # A short dense burst must not outweigh the long flat part
    time = np.concatenate([[0.0, 8.0], np.linspace(8.1, 8.2, 50), [10.0]])
    value = np.ones(time.size)
    value[2:52] = 5.0
    value[1] = 5.0
    expected = (5.0 * 0.2 + 0.5 * (5.0 + 1.0) * 1.8) / 2.0
    assert tail_mean(time, value, 0.2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", BAD_ARRAYS + [[1.0] * 3])
def test_tail_mean_bad_input(value):
    with pytest.raises(MeasurementError):
        tail_mean([0.0, 1.0], value, 0.2)


# AC ripple

def test_ac_ripple_known_peak():
    frequency = np.logspace(3, 8, 51)
    magnitude = 1e-7 * np.exp(-((np.log10(frequency) - 6) ** 2))
    worst, where = ac_ripple_pct(frequency, magnitude, 10e-6, 10e6)
    assert worst == pytest.approx(1.0)
    assert where == pytest.approx(1e6)


@pytest.mark.parametrize("order", [1, -1])
def test_ac_ripple_ignores_above_band(order):
    frequency = np.array([1e3, 1e5, 1e7, 1e8])
    magnitude = np.array([1e-9, 5e-8, 2e-8, 9e-7])
    worst, where = ac_ripple_pct(frequency, magnitude, 10e-6 * order, 10e6)
    assert worst == pytest.approx(0.5)
    assert where == 1e5


def test_ac_ripple_negative_dc_and_sign():
    frequency = np.array([1e3, 1e6])
    worst, _ = ac_ripple_pct(frequency, [-2e-8, 1e-8], -10e-6, 1e7)
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("frequency", [[1e3, 1e3], [1e8, 1e3], [2e7, 3e7]])
def test_ac_ripple_bad_axis(frequency):
    with pytest.raises(MeasurementError):
        ac_ripple_pct(frequency, [1e-9, 1e-9], 1e-5, 1e7)


def test_ripple_at_interpolates_on_log_axis():
    frequency = np.array([1e4, 1e6])
    assert ripple_at_pct(frequency, [1e-8, 3e-8], 1e-5, 1e5) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        ripple_at_pct(frequency, [1e-8, 3e-8], 1e-5, 1e7)


# Edge deviation

def edge_wave(time, edge, step, tau):
    after = time >= edge
    return 10e-6 + np.where(after, step * np.exp(-(time - edge) / tau), 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_deviation_known(sign):
    time = np.linspace(0, 20e-6, 20001)
    value = edge_wave(time, 5e-6, sign * 1e-7, 1e-6)
    peak, (at1, at5) = edge_deviation_pct(time, value, 5e-6, [1e-6, 5e-6])
    assert peak == pytest.approx(1.0, rel=1e-3)
    assert at1 == pytest.approx(np.exp(-1), rel=1e-3)
    assert at5 == pytest.approx(np.exp(-5), rel=1e-2)


def test_edge_deviation_takes_peak_after_edge_only():
    time = np.linspace(0, 20e-6, 2001)
    value = edge_wave(time, 5e-6, 2e-8, 1e-6)
    value[100] += 5e-7
    peak, _ = edge_deviation_pct(time, value, 5e-6, [1e-6])
    assert peak == pytest.approx(0.2, rel=1e-3)


def test_edge_deviation_run_too_short():
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasurementError):
        edge_deviation_pct(time, 1e-5 + 0 * time, 5e-6, [1e-6, 5e-6])


@pytest.mark.parametrize("delays", [[], [0.0], [-1e-6]])
def test_edge_deviation_bad_delays(delays):
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasurementError):
        edge_deviation_pct(time, 1e-5 + 0 * time, 5e-6, delays)


# window_mean

def test_window_mean_ramp_between_samples():
    time = np.array([0.0, 1e-6, 3e-6, 4e-6])
    value = time * 1e6
    assert window_mean(time, value, 0.5e-6, 3.5e-6) == pytest.approx(2.0, rel=1e-12)


def test_window_mean_outside_run():
    time = np.linspace(0, 4e-6, 5)
    with pytest.raises(MeasurementError, match="outside"):
        window_mean(time, time, 1e-6, 5e-6)


# supply_droops

def trapezoids(droops, nominal=1.8, edge=100e-9, stop=60e-6, step=1e-9):
    """Supply with droops given as (fall start, level, width at half depth)."""
    points = [(0.0, nominal)]
    for start, level, width in droops:
        points += [(start, nominal), (start + edge, level), (start + width, level),
                   (start + width + edge, nominal)]
    points.append((stop, nominal))
    time = np.arange(0, stop + step / 2, step)
    return time, np.interp(time, *zip(*points))


def test_droops_known_edges_levels_and_widths():
    time, supply = trapezoids([(5e-6, 0.9, 3e-6), (30e-6, 1.5, 1e-6)])
    (start, end, level, width), second = supply_droops(time, supply, 1.8, 0.01)

    # The 1 % threshold is met 2 ns into the 0.9 V fall and 2 ns before the rise ends
    assert start == pytest.approx(5e-6 + 2e-9, abs=1e-12)
    assert end == pytest.approx(5e-6 + 3.1e-6 - 2e-9, abs=1e-12)
    assert level == pytest.approx(0.9)
    assert width == pytest.approx(3e-6, abs=1e-12)
    assert second[0] == pytest.approx(30e-6 + 6e-9, abs=1e-12)
    assert second[1] == pytest.approx(31.1e-6 - 6e-9, abs=1e-12)
    assert second[2:] == pytest.approx((1.5, 1e-6))


def test_droops_to_zero():
    time, supply = trapezoids([(5e-6, 0.0, 10e-6)])
    ((start, end, level, width),) = supply_droops(time, supply, 1.8, 0.01)
    assert level == 0.0
    assert width == pytest.approx(10e-6, abs=1e-12)
    assert end - start == pytest.approx(10.1e-6 - 2e-9, abs=1e-12)


def test_droops_none_found():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError, match="never falls"):
        supply_droops(time, 1.8 + 0 * time, 1.8, 0.01)


@pytest.mark.parametrize("cut", ["start", "end"])
def test_droops_cut_by_the_run(cut):
    time, supply = trapezoids([(5e-6, 1.2, 3e-6)], stop=20e-6)
    if cut == "start":
        supply[time < 6e-6] = 1.2
    else:
        supply[time > 6e-6] = 1.2
    with pytest.raises(MeasurementError, match="nominal"):
        supply_droops(time, supply, 1.8, 0.01)


@pytest.mark.parametrize("supply", BAD_ARRAYS)
def test_droops_bad_input(supply):
    with pytest.raises(MeasurementError):
        supply_droops(np.linspace(0, 1e-6, 2), supply, 1.8, 0.01)


# droop_recovery

def recovery_wave(time, end, before, settled, kick, delay):
    """Output at before until a droop ends at end, then settling onto settled."""
    after = settled * (1 + kick * np.exp(-np.clip(time - end, 0, None) / delay))
    return np.where(time < end, before, after)


@pytest.mark.parametrize("kick", [0.5, -0.5])
def test_recovery_known_exit_and_shift(kick):
    time = np.linspace(0, 60e-6, 60001)
    value = recovery_wave(time, 10e-6, 10e-6, 10.2e-6, kick, 2e-6)
    seconds, settled, before, steady = droop_recovery(time, value, 8e-6, 10e-6, 60e-6, 0.01, 1e-6)
    assert seconds == pytest.approx(2e-6 * np.log(50), rel=1e-3)
    assert settled == pytest.approx(10.2e-6, rel=1e-9)
    assert before == pytest.approx(10e-6, rel=1e-12)
    assert steady


def test_recovery_ignores_what_follows_the_window():
    time = np.linspace(0, 60e-6, 60001)
    value = recovery_wave(time, 10e-6, 10e-6, 10e-6, 0.5, 2e-6)
    value[time > 40e-6] = 5e-6
    seconds, settled, _, steady = droop_recovery(time, value, 8e-6, 10e-6, 40e-6, 0.01, 1e-6)
    assert seconds == pytest.approx(2e-6 * np.log(50), rel=1e-3)
    assert settled == pytest.approx(10e-6, rel=1e-6)
    assert steady


def test_recovery_still_moving():
    time = np.linspace(0, 60e-6, 60001)
    value = recovery_wave(time, 10e-6, 10e-6, 10e-6, 0.5, 20e-6)
    *_, steady = droop_recovery(time, value, 8e-6, 10e-6, 60e-6, 0.01, 1e-6)
    assert not steady


def test_recovery_window_too_short():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasurementError, match="shorter"):
        droop_recovery(time, 1e-5 + 0 * time, 8e-6, 10e-6, 15.5e-6, 0.01, 1e-6)


@pytest.mark.parametrize("value", BAD_ARRAYS + [[1e-5] * 3])
def test_recovery_bad_input(value):
    with pytest.raises(MeasurementError):
        droop_recovery(np.linspace(0, 60e-6, 2), value, 8e-6, 10e-6, 60e-6, 0.01, 1e-6)
