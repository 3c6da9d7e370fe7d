"""Bench measurements."""

import numpy as np


class MeasurementError(ValueError):
    """A measurement could not be made on the data given."""


def _real(values, name, size=None):
    """Finite 1-D float array, checked."""
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if size is not None and array.size != size:
        raise MeasurementError(f"{name} has {array.size} points, expected {size}")
    return array


def _time(values, name="time"):
    array = _real(values, name)
    if np.any(np.diff(array) < 0):
        raise MeasurementError(f"{name} must not decrease")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} must be finite")
    return number


def worst_error_pct(currents, target=10e-6):
    """Largest |I - target| / target over the outputs, in percent."""
    currents = _real(currents, "currents")
    target = _scalar(target, "target")
    if target == 0:
        raise MeasurementError("target must not be zero")
    return float(np.max(np.abs(currents - target)) / abs(target) * 100)


def ripple_pct(time, current, frequency, periods):
    """Amplitude at frequency over the last whole periods, over the offset, in percent."""
    time = _time(time)
    current = _real(current, "current", time.size)
    frequency = _scalar(frequency, "frequency")
    if frequency <= 0 or int(periods) != periods or periods < 1:
        raise MeasurementError("frequency must be positive and periods a positive whole number")

    # Resample the window uniformly
    window = periods / frequency
    start = time[-1] - window
    if start < time[0]:
        raise MeasurementError(
            f"run of {time[-1] - time[0]:.3g} s is shorter than {periods} periods at {frequency:g} Hz"
        )
    count = 200 * int(periods)
    grid = start + window * np.arange(count) / count
    samples = np.interp(grid, time, current)

    # Fit sine, cosine and offset
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    if offset == 0:
        raise MeasurementError("offset is zero, so the ripple ratio is undefined")
    return float(np.hypot(sine, cosine) / abs(offset) * 100)


def settle_time(time, value, final, band, start):
    """Last exit from final*(1 +- band) after start, as (seconds after start, settled)."""
    time = _time(time)
    value = _real(value, "value", time.size)
    final = _scalar(final, "final")
    band = _scalar(band, "band")
    start = _scalar(start, "start")
    if band <= 0:
        raise MeasurementError("band must be positive")
    if not time[0] <= start <= time[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")

    # Find the last sample outside the band
    width = band * abs(final)
    after = np.nonzero(time >= start)[0]
    outside = after[np.abs(value[after] - final) > width]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == time.size - 1:
        return float(time[-1] - start), False

    # Interpolate the band crossing towards the next sample
    edge = final + width if value[last] > final else final - width
    step = value[last + 1] - value[last]
    fraction = (edge - value[last]) / step if step != 0 else 0.0
    crossing = time[last] + min(max(fraction, 0.0), 1.0) * (time[last + 1] - time[last])
    return float(crossing - start), True


def phase_margin(frequency, loop_gain_complex):
    """Phase margin in degrees and unity-gain frequency in Hz of loop gain T."""
    frequency = _real(frequency, "frequency")
    if loop_gain_complex is None:
        raise MeasurementError("loop gain is missing")
    gain = np.asarray(loop_gain_complex)
    if not np.iscomplexobj(gain):
        raise MeasurementError("loop gain must be complex")
    if gain.shape != frequency.shape:
        raise MeasurementError("loop gain and frequency differ in length")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")

    # Check the loop starts as negative feedback with gain
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasurementError("|T| starts below 1, so there is no unity-gain crossing")
    if gain[0].real <= 0:
        raise MeasurementError("T is not positive at the lowest frequency, check its sign")

    # Find the first fall through 1
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasurementError("|T| never falls through 1")
    index = falls[0]

    # Interpolate on log axes
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_frequency = np.log(frequency[index:index + 2])
    unity = float(np.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])))
    phase = np.degrees(np.unwrap(np.angle(gain[:index + 2])))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + crossing_phase), unity


def compliance_deviation_pct(voltage, current, v_mid, v_low, v_high):
    """Largest |I(v) - I(v_mid)| / I(v_mid) for v in [v_low, v_high], in percent."""
    voltage = _real(voltage, "voltage")
    current = _real(current, "current", voltage.size)
    v_mid = _scalar(v_mid, "v_mid")
    v_low = _scalar(v_low, "v_low")
    v_high = _scalar(v_high, "v_high")
    if voltage.size < 2:
        raise MeasurementError("voltage needs two points or more")

    # Sort the sweep
    order = np.argsort(voltage, kind="stable")
    voltage = voltage[order]
    current = current[order]
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("voltage repeats a point")

    # Check the range. Allow a rounding slack at the ends because wrdata
    # keeps nine digits, so a sweep to 1.62 V can end at 1.61999999 V.
    slack = 1e-6 * (voltage[-1] - voltage[0])
    if not (v_low <= v_mid <= v_high):
        raise MeasurementError("v_mid must lie between v_low and v_high")
    if v_low < voltage[0] - slack or v_high > voltage[-1] + slack:
        raise MeasurementError(
            f"sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover {v_low:g} to {v_high:g} V"
        )
    v_low = max(v_low, voltage[0])
    v_high = min(v_high, voltage[-1])

    # Compare with the mid-rail current
    reference = np.interp(v_mid, voltage, current)
    if reference == 0:
        raise MeasurementError("current at v_mid is zero")
    inside = (voltage >= v_low) & (voltage <= v_high)
    points = np.concatenate([current[inside], np.interp([v_low, v_high], voltage, current)])
    return float(np.max(np.abs(points - reference)) / abs(reference) * 100)


def spread_pct(currents):
    """Population standard deviation of the outputs over their mean, in percent."""
    currents = _real(currents, "currents")
    mean = np.mean(currents)
    if mean == 0:
        raise MeasurementError("mean current is zero")
    return float(np.std(currents, ddof=0) / abs(mean) * 100)


def value_at(time, value, t):
    """Value linearly interpolated at time t, which must lie inside the run."""
    time = _time(time)
    value = _real(value, "value", time.size)
    t = _scalar(t, "t")
    if not time[0] <= t <= time[-1]:
        raise MeasurementError(f"time {t:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(t, time, value))


def tail_mean(time, value, fraction):
    """Time-weighted mean of value over the last fraction of the run."""
    time = _time(time)
    value = _real(value, "value", time.size)
    fraction = _scalar(fraction, "fraction")
    if not 0 < fraction <= 1:
        raise MeasurementError("fraction must lie in (0, 1]")
    if time[-1] <= time[0]:
        raise MeasurementError("run has no length")

    # Integrate from the window start
    start = time[-1] - fraction * (time[-1] - time[0])
    inside = time > start
    grid = np.concatenate([[start], time[inside]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside]])
    return float(np.trapezoid(samples, grid) / (time[-1] - start))


def _spectrum(frequency, magnitude, dc):
    """Checked frequency axis, ripple magnitudes and DC value."""
    frequency = _real(frequency, "frequency")
    magnitude = _real(magnitude, "magnitude", frequency.size)
    dc = _scalar(dc, "dc")
    if dc == 0:
        raise MeasurementError("dc must not be zero")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise")
    return frequency, magnitude, dc


def ac_ripple_pct(frequency, magnitude, dc, band_top):
    """Worst |ripple| / |DC| below band_top, in percent, with its frequency."""
    frequency, magnitude, dc = _spectrum(frequency, magnitude, dc)
    inside = frequency <= band_top
    if not np.any(inside):
        raise MeasurementError(f"no frequency at or below {band_top:g} Hz")
    index = int(np.argmax(np.abs(magnitude[inside])))
    return float(np.abs(magnitude[inside][index]) / abs(dc) * 100), float(frequency[inside][index])


def ripple_at_pct(frequency, magnitude, dc, at):
    """|ripple| / |DC| at one frequency, interpolated on a log axis, in percent."""
    frequency, magnitude, dc = _spectrum(frequency, magnitude, dc)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep")
    value = np.interp(np.log(at), np.log(frequency), np.abs(magnitude))
    return float(value / abs(dc) * 100)


def edge_deviation_pct(time, value, edge, delays, before=0.1e-6):
    """Deviation from the value just before an edge: its peak up to the last delay, then at each delay, in percent."""
    time = _time(time)
    value = _real(value, "value", time.size)
    edge = _scalar(edge, "edge")
    delays = [_scalar(delay, "delay") for delay in delays]
    if not delays or min(delays) <= 0:
        raise MeasurementError("delays must be positive")
    last = edge + max(delays)
    if edge - before < time[0] or last > time[-1]:
        raise MeasurementError("the run does not cover the edge and its delays")
    base = value_at(time, value, edge - before)
    if base == 0:
        raise MeasurementError("the value before the edge is zero")
    window = (time >= edge) & (time <= last)
    peak = float(np.max(np.abs(value[window] - base)) / abs(base) * 100)
    later = [abs(value_at(time, value, edge + delay) - base) / abs(base) * 100 for delay in delays]
    return peak, later


def window_mean(time, value, start, end):
    """Time-weighted mean of value from start to end, both inside the run."""
    time = _time(time)
    value = _real(value, "value", time.size)
    start = _scalar(start, "start")
    end = _scalar(end, "end")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:g} to {end:g} s lies outside the run "
                               f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))


def supply_droops(time, supply, nominal, depth):
    """Droops of a supply below nominal*(1 - depth), as (start, end, level, width) each.

    start and end are where the supply leaves and regains that threshold, level is its
    lowest value and width the time it spends below half the droop's depth.
    """
    time = _time(time)
    supply = _real(supply, "supply", time.size)
    nominal = _scalar(nominal, "nominal")
    depth = _scalar(depth, "depth")
    if nominal <= 0 or not 0 < depth < 1:
        raise MeasurementError("nominal must be positive and depth between 0 and 1")

    # Find the runs below the threshold
    threshold = nominal * (1 - depth)
    below = supply < threshold
    if below[0] or below[-1]:
        raise MeasurementError("the run must start and end with the supply at its nominal value")
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if falls.size == 0:
        raise MeasurementError(f"the supply never falls below {threshold:g} V")

    def crossing(index, level):
        fraction = (level - supply[index]) / (supply[index + 1] - supply[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    # Measure each droop
    droops = []
    for fall, rise in zip(falls, rises):
        level = float(supply[fall + 1:rise + 1].min())
        half = (nominal + level) / 2
        segment = np.arange(fall, rise + 1)
        half_falls = segment[(supply[segment] >= half) & (supply[segment + 1] < half)]
        half_rises = segment[(supply[segment] < half) & (supply[segment + 1] >= half)]
        width = crossing(half_rises[-1], half) - crossing(half_falls[0], half)
        droops.append((crossing(fall, threshold), crossing(rise, threshold), level, width))
    return droops


def droop_recovery(time, value, start, end, window_end, band, average):
    """Recovery of one output after a droop from start to end.

    Returns the last exit from settled*(1 +- band) after end, in seconds after end, the
    settled value (mean over the last average seconds before window_end), the value before
    the droop (mean over average seconds before start) and whether the output had stopped
    moving: its mean five averages earlier must lie within a quarter band of the settled value.
    """
    time = _time(time)
    value = _real(value, "value", time.size)
    start, end, window_end = (_scalar(t, name) for t, name in
                              ((start, "start"), (end, "end"), (window_end, "window_end")))
    band = _scalar(band, "band")
    average = _scalar(average, "average")
    if band <= 0 or average <= 0:
        raise MeasurementError("band and average must be positive")
    if not start < end < window_end - 6 * average:
        raise MeasurementError("the window after the droop is shorter than six averages")

    before = window_mean(time, value, start - average, start)
    settled = window_mean(time, value, window_end - average, window_end)
    earlier = window_mean(time, value, window_end - 6 * average, window_end - 5 * average)
    if settled == 0 or before == 0:
        raise MeasurementError("the output is zero before the droop or at the end of its window")
    steady = abs(earlier - settled) <= band / 4 * abs(settled)

    # Take the last exit inside the window
    inside = time <= window_end
    seconds, _ = settle_time(time[inside], value[inside], settled, band, end)
    return seconds, settled, before, steady
