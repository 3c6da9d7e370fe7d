"""Leeward-Bias command benches."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from leeward import measure, probes
from leeward.measure import MeasurementError
from leeward.probes import ProbeError
from leeward.spice import (
    ALL_CORNERS, PROJECT_ROOT, SimulationError, compose, note, parse_number, read_wrdata,
    run_deck, signoff_setup, standalone_setup,
)
from leeward.trim import OUTPUTS, TARGET, TrimError, run_trim

SOURCES = OUTPUTS[:4]
RAMP_START = 1e-6
SETTLE_BAND = 0.01
PROBE_DELAY = 20e-6
WAKE_TIME = 10e-6
OFF_PROBE = 9.5e-6
PSRR_FREQUENCY = 100e3
PSRR_PERIODS = 5
COMPLIANCE_HEADROOM = 0.45
POWER_FRACTION = 0.2
RIPPLE_BAND_TOP = 10e6
RIPPLE_POINTS = (("100k", 100e3), ("100meg", 100e6))
EDGES = (10e-6, 20e-6)
EDGE_DELAYS = (1e-6, 5e-6)
DRIFT_TEMPERATURES = (-40, 85)
QUIET_OUTPUTS = ("src1", "src2", "src3", "snk1", "snk2", "snk3")
DROOP_DEPTH = 0.01
TOGGLES = (5e-6, 65e-6, 80e-6, 110e-6)
PIN_MOVES = (20e-6, 35e-6, 50e-6, 95e-6)
TURN_ONS = ((65e-6, 80e-6), (110e-6, 125e-6))
RAILED = (125e-6, 140e-6)
SWITCHED_OUTPUTS = ("src0", "snk0")
RAMP_LINES = ("src_pass", "src_dump", "snk_pass", "snk_dump")
RAMP_WINDOW = 2e-6
LIVE_CURRENT = 9e-6
ENABLE_PATTERNS = (("all",) + tuple(f"only_{name}" for name in OUTPUTS)
                   + ("sources", "sinks", "none"))
DROOP_AVERAGE = 1e-6
FIGURE_NAME = re.compile(r"^[A-Za-z0-9_]+$")


class BenchError(Exception):
    """A bench result file does not hold what the bench expects."""


def columns(data, names, path):
    """Named columns of a result file, all of them present and real."""
    missing = [name for name in names if name not in data]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} (found {' '.join(data)})")
    for name in names:
        if np.iscomplexobj(data[name]):
            raise BenchError(f"{path}: column {name} is complex")
    return [np.asarray(data[name], dtype=float) for name in names]


def one_row(data, names, path):
    """Values of a one-row result file."""
    values = columns(data, names, path)
    if any(value.size != 1 for value in values):
        raise BenchError(f"{path}: expected exactly one row")
    return np.array([value[0] for value in values])


# Figures for each bench

def accuracy_figures(currents):
    """Figures from the eight mid-rail output currents."""
    figures = [("error_pct", measure.worst_error_pct(currents))]
    figures += [(f"{name}_ua", value * 1e6) for name, value in zip(OUTPUTS, currents)]
    return figures


def psrr_figures(time, outputs):
    """Worst ripple over the outputs."""
    ripples = [measure.ripple_pct(time, current, PSRR_FREQUENCY, PSRR_PERIODS) for current in outputs]
    return [("ripple_pct", max(ripples))]


def compliance_figures(source_sweep, sink_sweep, margins, vdd):
    """Worst departure from the mid-rail current, and the saturation margins."""
    deviations = []
    voltage, *currents = source_sweep
    for current in currents:
        deviations.append(measure.compliance_deviation_pct(
            voltage, current, vdd / 2, 0.0, vdd - COMPLIANCE_HEADROOM))
    voltage, *currents = sink_sweep
    for current in currents:
        deviations.append(measure.compliance_deviation_pct(
            voltage, current, vdd / 2, COMPLIANCE_HEADROOM, vdd))

    if not margins:
        raise BenchError("no saturation margins")

    # A unit drawn as several fingers counts its worst finger.
    worst = {}
    for name, value in margins.items():
        unit = name.split("_f")[0]
        worst[unit] = min(value, worst.get(unit, value))
    figures = [("deviation_pct", max(deviations)), ("min_margin_mv", min(worst.values()) * 1e3)]
    figures += [(f"margin_{name}_mv", value * 1e3) for name, value in worst.items()]
    return figures


def stability_figures(frequency, loop_gain):
    """Phase margin and unity-gain frequency."""
    margin, unity = measure.phase_margin(frequency, loop_gain)
    return [("phase_margin_deg", margin), ("ugf_mhz", unity / 1e6)]


def settling_figures(finals, time, outputs, start, probe_time, start_devices):
    """Settling, end state and start-up device figures after a supply ramp or wake-up."""
    finals = np.asarray(finals, dtype=float)
    if np.any(finals == 0):
        raise MeasurementError("an operating-point output current is exactly zero")

    # Settle each output to 1% of its operating point
    settle = []
    for name, final, current in zip(OUTPUTS, finals, outputs):
        seconds, settled = measure.settle_time(time, current, final, SETTLE_BAND, start)
        if not settled:
            note(f"note: {name} is outside 1% of {final:.4g} A at the last sample")
        settle.append(seconds)

    ends = np.array([current[-1] for current in outputs])
    figures = [
        ("settle_us", max(settle) * 1e6),
        ("final_min_ua", finals.min() * 1e6),
        ("final_max_ua", finals.max() * 1e6),
        ("end_error_pct", float(np.max(np.abs(ends - finals) / np.abs(finals)) * 100)),
    ]
    for name, current in start_devices.items():
        figures.append((f"{name}_na", abs(measure.value_at(time, current, probe_time)) * 1e9))
    return figures


def ripple_ac_figures(frequency, magnitudes, finals):
    """Worst ripple over the outputs below the band top, and at fixed frequencies."""
    worst = [measure.ac_ripple_pct(frequency, magnitude, final, RIPPLE_BAND_TOP)
             for magnitude, final in zip(magnitudes, finals)]
    percent, where = max(worst)
    figures = [("worst_pct", percent), ("worst_khz", where / 1e3)]
    for label, at in RIPPLE_POINTS:
        figures.append((f"at_{label}_pct", max(measure.ripple_at_pct(frequency, magnitude, final, at)
                                               for magnitude, final in zip(magnitudes, finals))))
    return figures


def isolation_figures(time, outputs):
    """Worst deviation of the quiet outputs after the edges, over both sides and per side."""
    if len(outputs) != len(QUIET_OUTPUTS):
        raise BenchError(f"expected {len(QUIET_OUTPUTS)} quiet outputs, got {len(outputs)}")
    peaks = {}
    later = {}
    for name, current in zip(QUIET_OUTPUTS, outputs):
        for edge in EDGES:
            peak, values = measure.edge_deviation_pct(time, current, edge, EDGE_DELAYS)
            peaks[name] = max(peak, peaks.get(name, 0.0))
            later[name] = np.maximum(values, later.get(name, 0.0))

    # Sources and sinks each have their own cascode line, so each side is given apart
    figures = []
    for side, prefix in (("", ""), ("src_", "src"), ("snk_", "snk")):
        names = [name for name in QUIET_OUTPUTS if name.startswith(prefix)]
        figures.append((f"peak_{side}pct", max(peaks[name] for name in names)))
        figures += [(f"at_{delay * 1e6:g}us_{side}pct", float(max(later[name][index] for name in names)))
                    for index, delay in enumerate(EDGE_DELAYS)]
    return figures


def drift_figures(temperature, outputs):
    """Worst output against 10 uA over the sweep, and the widest drift of one output."""
    temperature = np.asarray(temperature, dtype=float)
    low, high = DRIFT_TEMPERATURES
    if temperature.size < 2 or temperature.min() > low or temperature.max() < high:
        raise BenchError(f"the drift sweep must reach {low} and {high} C")
    errors = [measure.worst_error_pct(current) for current in outputs]
    spans = [(np.max(current) - np.min(current)) / TARGET * 100 for current in outputs]
    ends = [measure.worst_error_pct([current[np.argmin(np.abs(temperature - edge))]
                                     for current in outputs]) for edge in DRIFT_TEMPERATURES]
    return [("error_pct", max(errors)), ("span_pct", float(max(spans))),
            ("cold_error_pct", ends[0]), ("hot_error_pct", ends[1])]


def droop_name(level, width):
    """Figure name of one droop case, such as recovery_0v90_3us_us."""
    volts = f"{level:.2f}".replace(".", "v")
    micro = f"{round(width * 1e6, 1):g}".replace(".", "p")
    return f"recovery_{volts}_{micro}us_us"


def droop_figures(time, supply, outputs, nominal):
    """Worst recovery and worst settled shift over the droops, and each droop's recovery."""
    droops = measure.supply_droops(time, supply, nominal, DROOP_DEPTH)
    ends = [start for start, *_ in droops[1:]] + [float(np.asarray(time)[-1])]

    shifts = []
    cases = {}
    for (start, end, level, width), window_end in zip(droops, ends):
        worst = 0.0
        for name, current in zip(OUTPUTS, outputs):
            seconds, settled, before, steady = measure.droop_recovery(
                time, current, start, end, window_end, SETTLE_BAND, DROOP_AVERAGE)

            # An output still moving at the end of its window counts the whole window
            if not steady:
                note(f"note: {name} is still moving {(window_end - end) * 1e6:.1f} us "
                     f"after the droop to {level:.2f} V")
                seconds = window_end - end
            worst = max(worst, seconds)
            shifts.append(abs(settled - before) / abs(before) * 100)
        case = droop_name(level, width)
        if case in cases:
            raise BenchError(f"two droops are both named {case}")
        cases[case] = worst * 1e6

    figures = [("recovery_us", max(cases.values())), ("shift_pct", max(shifts)),
               ("cases", len(droops))]
    return figures + list(cases.items())


def ramp_ns(time, value, edge):
    """10 to 90 % time of a gate line's transition after an enable edge.

    A line that does not complete a transition within the window counts the
    whole window, so a line that never moves fails the ramp rows.
    """
    window_ns = RAMP_WINDOW * 1e9
    before = measure.value_at(time, value, edge - 0.1e-6)
    after = measure.value_at(time, value, edge + RAMP_WINDOW)
    swing = after - before
    if abs(swing) < 0.5:
        note(f"note: a gate line moves only {swing:.3f} V after the edge at {edge * 1e6:g} us")
        return window_ns
    window = (time >= edge) & (time <= edge + RAMP_WINDOW)
    progress = (value[window] - before) / swing
    times = time[window]
    crossings = []
    for level in (0.1, 0.9):
        reached = np.nonzero(progress >= level)[0]
        if reached.size == 0:
            note(f"note: a gate line does not reach {level:.0%} of its swing within "
                 f"{RAMP_WINDOW * 1e6:g} us of the edge at {edge * 1e6:g} us")
            return window_ns
        crossings.append(times[reached[0]])
    return (crossings[1] - crossings[0]) * 1e9


def worst_edge_deviation(time, currents, edges):
    """Worst peak deviation over the currents and edges, and the worst at each delay."""
    peak = 0.0
    later = [0.0] * len(EDGE_DELAYS)
    for edge in edges:
        for current in currents:
            edge_peak, values = measure.edge_deviation_pct(time, current, edge, EDGE_DELAYS)
            peak = max(peak, edge_peak)
            later = [max(old, new) for old, new in zip(later, values)]
    return peak, later


def enables_figures(time, outputs, ramps):
    """Kicks of the quiet outputs, turn-on time and gate ramps of the enable run."""
    currents = dict(zip(OUTPUTS, outputs))
    quiet = [currents[name] for name in OUTPUTS if name not in SWITCHED_OUTPUTS]
    figures = []
    for label, edges in (("toggle", TOGGLES), ("rail", PIN_MOVES)):
        peak, later = worst_edge_deviation(time, quiet, edges)
        figures += [(f"{label}_peak_pct", peak), (f"{label}_1us_pct", later[0])]

    # Pins railed while still enabled, for the datasheet only
    peak, later = worst_edge_deviation(time, quiet, RAILED[:1])
    figures.append(("railed_peak_pct", peak))
    figures += [(f"railed_{delay * 1e6:g}us_pct", value) for delay, value in zip(EDGE_DELAYS, later)]
    figures.append(("railed_return_peak_pct", worst_edge_deviation(time, quiet, RAILED[1:])[0]))

    # Turn-on: last exit from 1 % of the value settled before the next edge
    turn_on = []
    for start, end in TURN_ONS:
        for name in SWITCHED_OUTPUTS:
            final = measure.window_mean(time, currents[name], end - 5e-6, end - 0.1e-6)
            before_next = time < end - 0.1e-6
            seconds, settled = measure.settle_time(time[before_next], currents[name][before_next],
                                                   final, SETTLE_BAND, start)
            if not settled or seconds > end - start - 5e-6:
                raise BenchError(f"{name} is not settled {(end - start) * 1e6:g} us after it is enabled")
            turn_on.append(seconds)
    figures.append(("turn_on_us", max(turn_on) * 1e6))

    # Gate ramps of the switched outputs at every enable edge
    spans = [ramp_ns(time, ramps[line], edge) for line in RAMP_LINES for edge in TOGGLES]
    figures += [("ramp_min_ns", min(spans)), ("ramp_max_ns", max(spans))]
    return figures


def off_figures(sweeps):
    """Largest pin current of a disabled output over its pin sweep, beside a live output."""
    worst = 0.0
    for pin, (off, live) in sweeps.items():
        if np.min(np.abs(live)) < LIVE_CURRENT:
            raise BenchError(f"the output beside {pin} is not live during its off-current sweep")
        worst = max(worst, float(np.max(np.abs(off))))
    return [("off_na", worst * 1e9)]


def pattern_figures(patterns):
    """Each output alone against all enabled, and the supply current of every pattern.

    The supply current takes in the next stages, which draw the sinks' currents
    from the same VDD; the block's own pin current is given beside it.
    """
    every = patterns["all"]
    if min(every[:len(OUTPUTS)]) < LIVE_CURRENT:
        raise BenchError("an output is not live with every enable high")
    own = [abs(patterns[f"only_{name}"][index] - every[index]) / every[index] * 100
           for index, name in enumerate(OUTPUTS)]
    supply = {name: values[-2] for name, values in patterns.items()}
    block = {name: values[-1] for name, values in patterns.items()}
    spread = (max(supply.values()) - min(supply.values())) / supply["all"] * 100
    figures = [("own_pct", max(own))]
    for name in ("all", "sources", "sinks", "none"):
        figures += [(f"vdd_{name}_ua", supply[name] * 1e6), (f"block_{name}_ua", block[name] * 1e6)]
    figures.append(("vdd_spread_pct", spread))
    return figures


def power_figures(time, vdd_current, sources):
    """Quiescent current, VDD current less the sourced outputs."""
    quiescent = vdd_current - np.sum(sources, axis=0)
    return [("quiescent_ua", measure.tail_mean(time, quiescent, POWER_FRACTION) * 1e6)]


# Readers for each bench

def read_accuracy(folder, setup, ramp):
    path = folder / "accuracy.dat"
    return accuracy_figures(one_row(read_wrdata(path), OUTPUTS, path))


def read_psrr(folder, setup, ramp):
    path = folder / "psrr.dat"
    time, *outputs = columns(read_wrdata(path), ("time",) + OUTPUTS, path)
    return psrr_figures(time, outputs)


def read_compliance(folder, setup, ramp):
    if setup.vdd is None:
        raise BenchError("the compliance bench needs SIGNOFF_VDD")
    source_path = folder / "compliance_src.dat"
    sink_path = folder / "compliance_snk.dat"
    margin_path = folder / "margins.dat"
    source_sweep = columns(read_wrdata(source_path), ("v",) + OUTPUTS[:4], source_path)
    sink_sweep = columns(read_wrdata(sink_path), ("v",) + OUTPUTS[4:], sink_path)

    # Margins are every written vector, so the plot scale is left out
    data = read_wrdata(margin_path, scale=False)
    for name in data:
        if not FIGURE_NAME.match(name):
            raise BenchError(f"{margin_path}: column {name!r} cannot name a figure")
    values = one_row(data, list(data), margin_path)
    margins = dict(zip(data, values))
    return compliance_figures(source_sweep, sink_sweep, margins, setup.vdd)


def read_stability(folder, setup, ramp):
    path = folder / "loop.dat"
    data = read_wrdata(path)
    (frequency,) = columns(data, ["frequency"], path)
    complex_names = [name for name in data if np.iscomplexobj(data[name]) and name != "frequency"]
    if len(complex_names) != 1:
        raise BenchError(f"{path}: expected one complex loop gain, found {complex_names or 'none'}")
    return stability_figures(frequency, data[complex_names[0]])


def read_settling(folder, stem, start, probe_time, extra=()):
    op_path = folder / f"{stem}_op.dat"
    wave_path = folder / f"{stem}.dat"
    finals = one_row(read_wrdata(op_path), OUTPUTS, op_path)
    names = ("time",) + OUTPUTS + ("start_selfbias", "start_bank") + tuple(extra)
    time, *rest = columns(read_wrdata(wave_path), names, wave_path)
    outputs = rest[:len(OUTPUTS)]
    start_devices = dict(zip(("start_selfbias", "start_bank"), rest[len(OUTPUTS):len(OUTPUTS) + 2]))
    figures = settling_figures(finals, time, outputs, start, probe_time, start_devices)
    return figures, time, outputs, rest[len(OUTPUTS) + 2:]


def read_startup(folder, setup, ramp):
    ramp_end = RAMP_START + ramp
    figures, *_ = read_settling(folder, "startup", ramp_end, ramp_end + PROBE_DELAY)
    return figures


def read_wakeup(folder, setup, ramp):
    figures, time, outputs, (vdd_current,) = read_settling(
        folder, "wakeup", WAKE_TIME, WAKE_TIME + PROBE_DELAY, extra=["vdd_current"])
    off = max(abs(measure.value_at(time, current, OFF_PROBE)) for current in outputs)
    figures.append(("off_output_na", off * 1e9))
    figures.append(("off_vdd_na", abs(measure.value_at(time, vdd_current, OFF_PROBE)) * 1e9))
    return figures


def read_drift(folder, setup, ramp):
    path = folder / "drift.dat"
    temperature, *outputs = columns(read_wrdata(path), ("temperature",) + OUTPUTS, path)
    return drift_figures(temperature, outputs)


def read_power(folder, setup, ramp):
    path = folder / "power.dat"
    time, vdd_current, *sources = columns(
        read_wrdata(path), ("time", "vdd_current") + SOURCES, path)
    return power_figures(time, vdd_current, sources)


def read_ripple_ac(folder, setup, ramp):
    op_path = folder / "ripple_ac_op.dat"
    path = folder / "ripple_ac.dat"
    finals = one_row(read_wrdata(op_path), OUTPUTS, op_path)
    frequency, *magnitudes = columns(read_wrdata(path), ("frequency",) + OUTPUTS, path)
    return ripple_ac_figures(frequency, magnitudes, finals)


def read_isolation(folder, setup, ramp):
    path = folder / "isolation.dat"
    time, *outputs = columns(read_wrdata(path), ("time",) + QUIET_OUTPUTS, path)
    return isolation_figures(time, outputs)


def read_droop(folder, setup, ramp):
    if setup.vdd is None:
        raise BenchError("the droop bench needs SIGNOFF_VDD")
    path = folder / "droop.dat"
    time, supply, *outputs = columns(read_wrdata(path), ("time", "supply") + OUTPUTS, path)
    return droop_figures(time, supply, outputs, setup.vdd)


def read_enables(folder, setup, ramp):
    path = folder / "enables.dat"
    time, *rest = columns(read_wrdata(path), ("time",) + OUTPUTS + RAMP_LINES, path)
    figures = enables_figures(time, rest[:len(OUTPUTS)], dict(zip(RAMP_LINES, rest[len(OUTPUTS):])))

    # Off current of each switched output, with its neighbour live
    sweeps = {}
    for pin, live in (("src0", "src2"), ("snk0", "snk2")):
        path = folder / f"enables_off_{pin[:3]}.dat"
        sweeps[pin] = columns(read_wrdata(path), (pin, live), path)
    figures += off_figures(sweeps)

    # Enable patterns
    patterns = {}
    for name in ENABLE_PATTERNS:
        path = folder / f"enables_{name}.dat"
        patterns[name] = one_row(read_wrdata(path), OUTPUTS + ("supply", "block"), path)
    return figures + pattern_figures(patterns)


BENCHES = {
    "accuracy": (read_accuracy, ["accuracy.dat"]),
    "psrr": (read_psrr, ["psrr.dat"]),
    "compliance": (read_compliance, ["compliance_src.dat", "compliance_snk.dat", "margins.dat"]),
    "stability": (read_stability, ["loop.dat"]),
    "startup": (read_startup, ["startup_op.dat", "startup.dat"]),
    "wakeup": (read_wakeup, ["wakeup_op.dat", "wakeup.dat"]),
    "power": (read_power, ["power.dat"]),
    "drift": (read_drift, ["drift.dat"]),
    "ripple_ac": (read_ripple_ac, ["ripple_ac_op.dat", "ripple_ac.dat"]),
    "isolation": (read_isolation, ["isolation.dat"]),
    "droop": (read_droop, ["droop.dat"]),
    "enables": (read_enables, ["enables.dat", "enables_off_src.dat", "enables_off_snk.dat"]),
}

# Benches that run a second deck in the same folder, with its outputs
SECOND_DECKS = {
    "enables": ("enables_op", [f"enables_{name}.dat" for name in ENABLE_PATTERNS]),
}


# Command line

def emit(name, value):
    """Print one figure line."""
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {float(value):.6g}", flush=True)


def run(args):
    root = Path(args.root).resolve()
    reader, outputs = BENCHES[args.bench]

    # Choose the setup
    setup = signoff_setup(root=root)
    if setup is not None:
        if args.corner is not None or args.ramp is not None or args.extracted or args.temp is not None:
            raise BenchError("--corner, --ramp, --extracted and --temp are set by signoff, "
                             "so leave them out")
        ramp_text = setup.params.get("ramp")
    else:
        ramp_text = args.ramp if args.ramp is not None else "1e-6"
        setup = standalone_setup(args.bench, args.corner or "tt", root, ramp=ramp_text,
                                 extracted=args.extracted, temp=args.temp)
    ramp = None
    if args.bench == "startup":
        if ramp_text is None:
            raise BenchError("the startup bench needs SIGNOFF_RAMP")
        ramp = parse_number(ramp_text)

    # Pick the trim code
    if args.code is None:
        folder = setup.run_dir / "trim"
        note(f"leeward.bench: trim sweep in {folder}")
        code, _ = run_trim(setup.header, setup.netlist, folder, root=root)
    else:
        code = args.code
    emit("code", code)

    # Run the bench
    folder = setup.run_dir / args.bench
    note(f"leeward.bench: {args.bench} at code {code} in {folder}")
    text = compose(root / "benches" / f"{args.bench}.spice", setup.header, setup.netlist,
                   code=code, params=setup.params, root=root)
    text = probes.fill(text, setup.netlist)
    run_deck(text, folder, outputs=outputs, name=f"{args.bench}.spice")
    if args.bench in SECOND_DECKS:
        deck, second_outputs = SECOND_DECKS[args.bench]
        text = compose(root / "benches" / f"{deck}.spice", setup.header, setup.netlist,
                       code=code, params=setup.params, root=root)
        run_deck(text, folder, outputs=second_outputs, name=f"{deck}.spice")

    # Report figures
    for name, value in reader(folder, setup, ramp):
        emit(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leeward.bench",
                                     description="Run a Leeward-Bias command bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", choices=sorted(ALL_CORNERS),
                        help="standalone corner or crossing (default tt)")
    parser.add_argument("--extracted", action="store_true",
                        help="standalone run on the extracted netlists in build/extracted")
    parser.add_argument("--temp", type=float, help="standalone temperature instead of the corner's")
    parser.add_argument("--code", type=int, choices=range(32), metavar="N",
                        help="trim code to use instead of running the trim sweep")
    parser.add_argument("--ramp", help="standalone VDD ramp time in seconds (default 1e-6)")
    parser.add_argument("--root", default=str(PROJECT_ROOT), help="project root")
    args = parser.parse_args(argv)

    try:
        run(args)
    except (SimulationError, TrimError, MeasurementError, BenchError, ProbeError,
            OSError) as error:
        print(f"leeward.bench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
