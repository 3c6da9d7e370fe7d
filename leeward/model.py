"""Leeward-Bias model bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from leeward.spice import (
    ALL_CORNERS, LOADS_INCLUDE, PROJECT_ROOT, TOP_INCLUDE, TOP_PORTS, SimulationError, compose,
    includes, note, read_wrdata, run_deck, signoff_setup, standalone_setup, unloaded_top,
)
from leeward.bench import emit
from leeward.trim import (
    CODE_COUNT, OUTPUTS, TARGET, TrimError, pick_code, read_sweep, worst_deviation,
)

VNOM = 1.8
LOOP_CODE = 16
LOOP_SHIFT = 0.2
BITS = 5
SOURCES = OUTPUTS[:4]
SINKS = OUTPUTS[4:]
OSDI = Path("build") / "leeward_bias.osdi"
DECKS = {
    "divider": ("model_divider.spice", "model_divider.dat"),
    "ladder": ("model_ladder.spice", "model_ladder.dat"),
    "loop": ("model_loop.spice", "model_loop.dat"),
    "sweep": ("model_sweep.spice", "model_sweep.dat"),
    "enables": ("model_enables.spice", "model_enables.dat"),
}
ENABLE_CODE = 16
ENABLE_COLUMNS = ("pattern",) + OUTPUTS + ("supply",)
MIN_PATTERNS = 8
LOOP_COLUMNS = ("supply", "shift", "offset", "iref", "ivdd") + OUTPUTS
TRIM_TEMPERATURE = 27
RECORD_TEMPERATURES = (-40, -27.5, -15, -2.5, 10, 22.5, 27, 35, 47.5, 60, 72.5, 85)
RECORD_FILE = "record.dat"


class ModelError(Exception):
    """A model parameter or comparison could not be made."""


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is empty or holds NaN or infinite values")
    return array


# Parameters from block simulations

def divider_parameters(data):
    """Divider ratio and the load that it puts on vref."""
    for name in ("ratio", "load", "pin"):
        if name not in data:
            raise ModelError(f"divider table lacks {name}")
    ratio = float(_finite(data["ratio"], "ratio")[0])
    load = float(_finite(data["load"], "load")[0])
    pin = float(_finite(data["pin"], "pin")[0])
    if not 0 < ratio < 1 or load <= 0 or pin <= 0:
        raise ModelError(f"divider ratio {ratio:g}, load {load:g} or pin {pin:g} out of range")
    return {"ratio": ratio, "rdiv": load}, pin


def ladder_parameters(codes, resistance):
    """R(code) as the full ladder less what each set bit shorts, by least squares."""
    codes = _finite(codes, "codes")
    resistance = _finite(resistance, "resistance")
    if codes.shape != resistance.shape:
        raise ModelError("codes and resistances differ in length")
    if sorted(int(code) for code in codes) != list(range(CODE_COUNT)) or \
            not np.all(codes == np.round(codes)):
        raise ModelError(f"ladder table must hold codes 0 to {CODE_COUNT - 1} once each")
    if np.any(resistance <= 0):
        raise ModelError("ladder table holds a resistance that is not positive")

    # Fit R = rladder - sum(bit * rbit)
    bits = np.array([[(int(code) >> bit) & 1 for bit in range(BITS)] for code in codes], float)
    design = np.hstack([np.ones((codes.size, 1)), -bits])
    solution, *_ = np.linalg.lstsq(design, resistance, rcond=None)
    residual = np.max(np.abs(design @ solution - resistance) / resistance) * 100
    parameters = {"rladder": float(solution[0])}
    parameters.update({f"rbit{bit}": float(solution[bit + 1]) for bit in range(BITS)})
    return parameters, float(residual)


def loop_parameters(table, vnom=VNOM, shift=LOOP_SHIFT):
    """Offset, mirror gains, their supply slopes, output conductance and supply current."""
    missing = [name for name in LOOP_COLUMNS if name not in table]
    if missing:
        raise ModelError(f"loop table lacks {', '.join(missing)}")
    columns = {name: _finite(table[name], name) for name in LOOP_COLUMNS}
    supply, moved = columns["supply"], columns["shift"]
    if np.any(columns["iref"] <= 0):
        raise ModelError("loop table holds a reference current that is not positive")

    # Rows at mid-rail, one per supply, and the two shifted rows at vnom
    centred = np.flatnonzero(moved == 0)
    centred = centred[np.unique(supply[centred], return_index=True)[1]]
    if centred.size < 2 or not np.any(np.isclose(supply[centred], vnom)):
        raise ModelError(f"loop table needs mid-rail rows at {vnom:g} V and another supply")
    nominal = centred[np.isclose(supply[centred], vnom)][0]
    low = np.flatnonzero(np.isclose(moved, -shift) & np.isclose(supply, vnom))
    high = np.flatnonzero(np.isclose(moved, shift) & np.isclose(supply, vnom))
    if low.size != 1 or high.size != 1:
        raise ModelError(f"loop table needs one row each with the outputs moved by -{shift:g} "
                         f"and +{shift:g} V at {vnom:g} V")
    low, high = low[0], high[0]
    swing = supply[centred] - vnom

    def slope(values):
        return float(np.polyfit(swing, values, 1)[0])

    # Offset and quiescent current against supply
    parameters = {"vnom": vnom}
    offset = columns["offset"]
    parameters["voffset"] = float(offset[nominal])
    parameters["voffset_slope"] = slope(offset[centred])
    quiescent = columns["ivdd"] - sum(columns[name] for name in SOURCES)
    if quiescent[nominal] <= 0:
        raise ModelError("supply current less the sources is not positive")
    parameters["iq"] = float(quiescent[nominal])
    parameters["iq_slope"] = slope(quiescent[centred])

    # Mirror gains, relative supply slopes
    for name in OUTPUTS:
        gain = columns[name] / columns["iref"]
        parameters[f"gain_{name}"] = float(gain[nominal])
        parameters[f"slope_{name}"] = slope(gain[centred]) / float(gain[nominal])

    # Relative output conductance per volt of headroom. Moving the outputs up
    # takes headroom from the sources and gives it to the sinks.
    for side, names, sign in (("src", SOURCES, -1), ("snk", SINKS, 1)):
        values = [(columns[name][high] - columns[name][low]) / (2 * shift) * sign
                  / columns[name][nominal] for name in names]
        parameters[f"lambda_{side}"] = float(np.mean(values))
    return parameters


# Model deck

def model_card(parameters, name="leeward_bias_fit"):
    """.model line of the Verilog-A module with the fitted parameters."""
    if not parameters:
        raise ModelError("no model parameters")
    fields = [f"+ {key}={_finite([value], key)[0]:.10g}" for key, value in parameters.items()]
    return f".model {name} leeward_bias\n" + "\n".join(fields) + "\n"


def model_deck(text, card, osdi, name="leeward_bias_fit"):
    """Sweep deck with the top level replaced by the compiled model."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if includes(line, TOP_INCLUDE)]
    if len(found) != 1:
        raise ModelError(f"the sweep deck must include {TOP_INCLUDE} exactly once")
    loads = [index for index, line in enumerate(lines) if includes(line, LOADS_INCLUDE)]
    if len(loads) > 1:
        raise ModelError(f"the sweep deck includes {LOADS_INCLUDE} more than once")

    # The model stands in for the top-level subcircuit under the same name,
    # and carries no wire loads, which have no inner nets to sit on
    replacement = [
        "* top level replaced by the Verilog-A model",
        f".subckt leeward_bias {TOP_PORTS}",
        f"nmodel {TOP_PORTS} {name}",
        card.rstrip("\n"),
        ".ends leeward_bias",
    ]
    edits = [(found[0], replacement)] + [(index, unloaded_top()) for index in loads]
    for index, text in sorted(edits, reverse=True):
        lines[index:index + 1] = text

    # Load the model before the circuit is read
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise ModelError("the sweep deck must have one .control block")
    lines.insert(control[0] + 1, f"pre_osdi {Path(osdi).resolve()}")
    return "\n".join(lines) + "\n"


def error_pct(model, transistors):
    """Worst |I_model - I_transistors| / I_transistors over codes and outputs, in percent."""
    worst = 0.0
    for name in OUTPUTS:
        fitted = _finite(model[name], f"model {name}")
        reference = _finite(transistors[name], f"transistor {name}")
        if fitted.shape != reference.shape:
            raise ModelError(f"{name}: model and transistors differ in length")
        if np.any(reference <= 0):
            raise ModelError(f"{name}: a transistor current is not positive")
        worst = max(worst, float(np.max(np.abs(fitted - reference) / reference) * 100))
    return worst


# Enable patterns

def read_patterns(path):
    """Enable table, one row per pattern, with the sunk and sourced currents positive."""
    data = read_wrdata(path)
    if sorted(data) != sorted(ENABLE_COLUMNS):
        raise ModelError(f"{path}: columns {' '.join(data)}, expected {' '.join(ENABLE_COLUMNS)}")
    table = {name: _finite(data[name], f"{path}: {name}") for name in ENABLE_COLUMNS}
    patterns = table["pattern"]
    if np.any(patterns < 0):
        raise ModelError(f"{path}: a pattern row never ran")
    if not np.all(patterns == np.round(patterns)) or np.any(patterns >= 1 << len(OUTPUTS)):
        raise ModelError(f"{path}: a pattern is not an {len(OUTPUTS)}-bit number")
    if np.unique(patterns).size != patterns.size:
        raise ModelError(f"{path}: a pattern appears twice")
    return table


def enabled(patterns, index):
    """Rows in which output number index is enabled."""
    return (np.asarray(patterns, dtype=int) >> index) & 1 == 1


def _matched(model, transistors):
    patterns = _finite(transistors["pattern"], "transistor patterns")
    if not np.array_equal(_finite(model["pattern"], "model patterns"), patterns):
        raise ModelError("model and transistors ran different enable patterns")
    if patterns.size < MIN_PATTERNS:
        raise ModelError(f"{patterns.size} enable patterns, at least {MIN_PATTERNS} are needed")
    return patterns


def enable_error_pct(model, transistors):
    """Worst |I_model - I_transistors| / I_transistors of an enabled output, in percent."""
    patterns = _matched(model, transistors)
    worst = None
    for index, name in enumerate(OUTPUTS):
        rows = enabled(patterns, index)
        if not np.any(rows):
            continue
        fitted = _finite(model[name], f"model {name}")[rows]
        reference = _finite(transistors[name], f"transistor {name}")[rows]
        if np.any(reference <= 0):
            raise ModelError(f"{name}: an enabled transistor current is not positive")
        error = float(np.max(np.abs(fitted - reference) / reference) * 100)
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise ModelError("no pattern enables any output")
    return worst


def disabled_na(table):
    """Largest pin current of a disabled output, in nA."""
    patterns = _finite(table["pattern"], "patterns")
    currents = [np.abs(_finite(table[name], name)[~enabled(patterns, index)])
                for index, name in enumerate(OUTPUTS)]
    currents = np.concatenate(currents)
    if currents.size == 0:
        raise ModelError("no pattern disables any output")
    return float(np.max(currents) * 1e9)


def supply_error_pct(model, transistors):
    """Worst |I_vdd,model - I_vdd,transistors| / I_vdd,transistors over the patterns, in percent."""
    _matched(model, transistors)
    fitted = _finite(model["supply"], "model supply")
    reference = _finite(transistors["supply"], "transistor supply")
    if np.any(reference <= 0):
        raise ModelError("a transistor supply current is not positive")
    return float(np.max(np.abs(fitted - reference) / reference) * 100)


# Runs

def _run(setup, key, folder, params, root):
    deck, output = DECKS[key]
    text = compose(root / "benches" / deck, setup.header, setup.netlist, params=params, root=root)
    run_deck(text, folder / key, outputs=[output], name=deck)
    return folder / key / output


def characterise(setup, folder, root=PROJECT_ROOT):
    """Model parameters from the block simulations of one corner."""
    root = Path(root)
    vref = setup.params.get("vref", "1.2")

    # Divider, then the loop at its output, then the ladder at the loop's top voltage
    path = _run(setup, "divider", folder, {"vref": vref}, root)
    divider, pin = divider_parameters(read_wrdata(path, scale=False))
    vhalf = divider["ratio"] * pin

    path = _run(setup, "loop", folder, {"vhalf": f"{vhalf:.9g}", "code": LOOP_CODE}, root)
    loop = loop_parameters(read_wrdata(path, scale=False))

    vforce = vhalf + loop["voffset"]
    path = _run(setup, "ladder", folder, {"vforce": f"{vforce:.9g}", "vgate": VNOM}, root)
    table = read_sweep_column(path, "resistance")
    ladder, residual = ladder_parameters(table["code"], table["resistance"])
    return {**divider, **ladder, **loop}, residual


def read_sweep_column(path, name):
    """Code and one column of a 32-row table."""
    data = read_wrdata(path)
    if "code" not in data or name not in data:
        raise ModelError(f"{path}: expected columns code and {name}")
    return {"code": data["code"], name: data[name]}


def _sweep_text(setup, root, key="sweep", code=None):
    deck, _ = DECKS[key]
    params = {"vdd": setup.params.get("vdd", setup.vdd), "vref": setup.params.get("vref", "1.2")}
    return compose(root / "benches" / deck, setup.header, setup.netlist, code=code,
                   params=params, root=root)


def _compiled_model(root, osdi):
    """Path of the compiled model, which must exist."""
    osdi = Path(osdi) if osdi is not None else root / OSDI
    if not osdi.is_file():
        raise ModelError(f"{osdi} not found, run make first")
    return osdi


def model_table(setup, parameters, folder, root=PROJECT_ROOT, osdi=None):
    """Model outputs over every code at the setup's supply."""
    root = Path(root)
    osdi = _compiled_model(root, osdi)
    deck, output = DECKS["sweep"]
    text = model_deck(_sweep_text(setup, root), model_card(parameters), osdi)
    run_deck(text, folder / "model", outputs=[output], name=deck)
    return read_sweep(folder / "model" / output)


def compare(setup, parameters, folder, root=PROJECT_ROOT, osdi=None):
    """Model and transistor tables over every code at the setup's supply."""
    root = Path(root)
    deck, output = DECKS["sweep"]
    run_deck(_sweep_text(setup, root), folder / "transistors", outputs=[output], name=deck)
    transistors = read_sweep(folder / "transistors" / output)
    return model_table(setup, parameters, folder, root, osdi), transistors


def compare_enables(setup, parameters, folder, root=PROJECT_ROOT, osdi=None):
    """Model and transistor tables over the enable patterns of the deck."""
    root = Path(root)
    osdi = _compiled_model(root, osdi)
    deck, output = DECKS["enables"]
    text = _sweep_text(setup, root, "enables", ENABLE_CODE)

    # Transistors, then the model on the same deck
    run_deck(text, folder / "enables_transistors", outputs=[output], name=deck)
    transistors = read_patterns(folder / "enables_transistors" / output)
    run_deck(model_deck(text, model_card(parameters), osdi), folder / "enables_model",
             outputs=[output], name=deck)
    return read_patterns(folder / "enables_model" / output), transistors


# Temperature record

def drift_summary(tables, temperatures=RECORD_TEMPERATURES):
    """Code picked at 27 C, and the worst output against 10 uA at that code over temperature."""
    if TRIM_TEMPERATURE not in temperatures or len(tables) != len(temperatures):
        raise ModelError(f"the record needs one table per temperature, {TRIM_TEMPERATURE} C among them")
    code = pick_code(tables[temperatures.index(TRIM_TEMPERATURE)])
    worst = max(worst_deviation(table)[list(table["code"]).index(code)] for table in tables)
    return code, float(worst / TARGET * 100)


def record(corner, root=PROJECT_ROOT, extracted=True, vdd=VNOM):
    """Model over every code at every record temperature, fitted at each temperature."""
    root = Path(root)
    tables = []
    lines = ["temperature code " + " ".join(OUTPUTS)]
    for temperature in RECORD_TEMPERATURES:
        setup = standalone_setup(f"model_record/{corner}", corner, root,
                                 extracted=extracted, temp=temperature)
        setup.params["vdd"] = f"{vdd:g}"
        folder = setup.run_dir / f"{temperature:g}"
        note(f"leeward.model: record at {corner}, {temperature:g} C, in {folder}")
        parameters, _ = characterise(setup, folder, root)
        table = model_table(setup, parameters, folder, root)
        tables.append(table)
        for row, code in enumerate(table["code"]):
            values = " ".join(f"{table[name][row]:.8e}" for name in OUTPUTS)
            lines.append(f"{temperature:g} {int(code)} {values}")
    path = root / "build" / "run" / "model_record" / corner / RECORD_FILE
    path.write_text("\n".join(lines) + "\n")
    return tables, path


def run(args):
    root = Path(args.root).resolve()
    setup = signoff_setup(root=root)
    if setup is not None:
        if args.corner is not None or args.extracted or args.temp is not None or args.vdd:
            raise ModelError("--corner, --extracted, --temp and --vdd are set by signoff")
    else:
        setup = standalone_setup("model", args.corner or "tt", root,
                                 extracted=args.extracted, temp=args.temp)
        if args.vdd:
            setup.params["vdd"] = f"{args.vdd:g}"
            setup.vdd = args.vdd
    folder = setup.run_dir / "model"

    # Characterise the blocks
    note(f"leeward.model: block simulations in {folder}")
    parameters, residual = characterise(setup, folder, root)
    for key, value in parameters.items():
        note(f"leeward.model: {key} = {value:.6g}")
    emit("ladder_fit_pct", residual)

    # Compare with the transistors
    note(f"leeward.model: model and transistors over {CODE_COUNT} codes at "
         f"{setup.params.get('vdd', setup.vdd)} V")
    model, transistors = compare(setup, parameters, folder, root)
    emit("error_pct", error_pct(model, transistors))

    # Enable patterns at one code
    note(f"leeward.model: model and transistors over the enable patterns at code {ENABLE_CODE}")
    model, transistors = compare_enables(setup, parameters, folder, root)
    note(f"leeward.model: patterns {' '.join(str(int(value)) for value in transistors['pattern'])}")
    emit("enable_error_pct", enable_error_pct(model, transistors))
    emit("enable_off_model_na", disabled_na(model))
    emit("enable_off_transistors_na", disabled_na(transistors))
    emit("enable_supply_error_pct", supply_error_pct(model, transistors))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leeward.model",
                                     description="Fit the Leeward-Bias model and compare it "
                                                 "with the transistors.")
    parser.add_argument("--corner", choices=sorted(ALL_CORNERS),
                        help="standalone corner (default tt)")
    parser.add_argument("--extracted", action="store_true",
                        help="standalone run on the extracted netlists in build/extracted")
    parser.add_argument("--temp", type=float, help="standalone temperature instead of the corner's")
    parser.add_argument("--vdd", type=float, help="standalone supply of the comparison")
    parser.add_argument("--record", action="store_true",
                        help="model only, every code at every record temperature at 1.8 V")
    parser.add_argument("--root", default=str(PROJECT_ROOT), help="project root")
    args = parser.parse_args(argv)

    try:
        if args.record:
            corner = args.corner or "tt"
            tables, path = record(corner, args.root, extracted=args.extracted)
            code, worst = drift_summary(tables)
            print(f"record {corner}: model code {code} at {TRIM_TEMPERATURE} C, worst output "
                  f"{worst:.3g} % from 10 uA over {RECORD_TEMPERATURES[0]} to "
                  f"{RECORD_TEMPERATURES[-1]} C, table in {path}", flush=True)
        else:
            run(args)
    except (SimulationError, TrimError, ModelError, OSError) as error:
        print(f"leeward.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
