"""Model fit and comparison tests."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from leeward import model
from leeward.model import ModelError
from leeward.trim import OUTPUTS

ROOT = Path(__file__).resolve().parent.parent

LADDER = {"rladder": 76.6e3, "rbit0": 0.88e3, "rbit1": 1.8e3, "rbit2": 3.65e3,
          "rbit3": 7.34e3, "rbit4": 14.7e3}


def ladder_resistance(codes, parameters=LADDER):
    return np.array([parameters["rladder"] - sum(
        ((int(code) >> bit) & 1) * parameters[f"rbit{bit}"] for bit in range(5))
        for code in codes])


def loop_table(gains, slopes, lambdas, order=None):
    """Loop rows with known gains, supply slopes and output conductances."""
    supply = np.array([1.62, 1.8, 1.98, 1.8, 1.8])
    shift = np.array([0, 0, 0, -0.2, 0.2])
    iref = np.full(5, 9.7e-6)
    table = {"supply": supply, "shift": shift, "iref": iref,
             "offset": 50e-6 + 200e-6 * (supply - 1.8)}
    for index, name in enumerate(OUTPUTS):
        gain = gains[index] * (1 + slopes[index] * (supply - 1.8))
        headroom = -shift if name.startswith("src") else shift
        side = lambdas[0] if name.startswith("src") else lambdas[1]
        table[name] = gain * iref * (1 + side * headroom)
    sources = sum(table[name] for name in OUTPUTS[:4])
    table["ivdd"] = sources + 66e-6 + 5e-6 * (supply - 1.8)
    if order is not None:
        table = {key: value[order] for key, value in table.items()}
    return table


# Ladder fit

def test_ladder_fit_recovers_segments():
    codes = np.arange(32)
    parameters, residual = model.ladder_parameters(codes, ladder_resistance(codes))
    for key, value in LADDER.items():
        assert parameters[key] == pytest.approx(value, rel=1e-9)
    assert residual < 1e-9


def test_ladder_fit_ignores_row_order():
    codes = np.arange(32)[::-1]
    parameters, _ = model.ladder_parameters(codes, ladder_resistance(codes))
    assert parameters["rbit4"] == pytest.approx(14.7e3, rel=1e-9)


def test_ladder_fit_reports_curvature():
    codes = np.arange(32)
    resistance = ladder_resistance(codes)
    resistance[31] *= 1.02
    _, residual = model.ladder_parameters(codes, resistance)
    assert 0.5 < residual < 2


@pytest.mark.parametrize("codes, resistance", [
    (np.arange(31), ladder_resistance(np.arange(31))),
    (np.r_[np.arange(31), 30], ladder_resistance(np.r_[np.arange(31), 30])),
    (np.arange(32), np.r_[ladder_resistance(np.arange(31)), np.nan]),
    (np.arange(32), -ladder_resistance(np.arange(32))),
])
def test_ladder_fit_rejects_bad_tables(codes, resistance):
    with pytest.raises(ModelError):
        model.ladder_parameters(codes, resistance)


# Loop fit

def test_loop_fit_recovers_gains_and_slopes():
    gains = [0.9997, 1.0, 1.001, 0.998, 1.0002, 1.0005, 0.999, 1.003]
    slopes = [-3e-4, 0, 1e-3, 2e-3, 4e-4, -1e-3, 0, 5e-4]
    parameters = model.loop_parameters(loop_table(gains, slopes, (9e-4, 8e-4)))
    for index, name in enumerate(OUTPUTS):
        assert parameters[f"gain_{name}"] == pytest.approx(gains[index], rel=1e-9)
        assert parameters[f"slope_{name}"] == pytest.approx(slopes[index], rel=1e-6, abs=1e-12)
    assert parameters["lambda_src"] == pytest.approx(9e-4, rel=1e-6)
    assert parameters["lambda_snk"] == pytest.approx(8e-4, rel=1e-6)
    assert parameters["voffset"] == pytest.approx(50e-6, rel=1e-9)
    assert parameters["voffset_slope"] == pytest.approx(200e-6, rel=1e-6)
    assert parameters["iq"] == pytest.approx(66e-6, rel=1e-9)
    assert parameters["iq_slope"] == pytest.approx(5e-6, rel=1e-6)


def test_loop_fit_ignores_row_order():
    gains = [1.0] * 4 + [1.01] * 4
    slopes = [0] * 8
    forward = model.loop_parameters(loop_table(gains, slopes, (1e-3, -2e-3)))
    backward = model.loop_parameters(loop_table(gains, slopes, (1e-3, -2e-3), order=[4, 3, 2, 1, 0]))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward["lambda_snk"] == pytest.approx(-2e-3, rel=1e-6)


def test_loop_fit_rejects_missing_and_garbled_rows():
    table = loop_table([1.0] * 8, [0] * 8, (0, 0))
    with pytest.raises(ModelError):
        model.loop_parameters({key: value for key, value in table.items() if key != "snk3"})
    with pytest.raises(ModelError):
        model.loop_parameters({key: value[:3] for key, value in table.items()})
    broken = dict(table)
    broken["iref"] = np.r_[table["iref"][:4], np.nan]
    with pytest.raises(ModelError):
        model.loop_parameters(broken)


# Divider

def test_divider_parameters_and_bad_ratio():
    parameters, pin = model.divider_parameters({"ratio": [0.5], "load": [238e3], "pin": [1.1995]})
    assert parameters == {"ratio": 0.5, "rdiv": 238e3}
    assert pin == 1.1995
    with pytest.raises(ModelError):
        model.divider_parameters({"ratio": [1.5], "load": [238e3], "pin": [1.2]})
    with pytest.raises(ModelError):
        model.divider_parameters({"ratio": [0.5], "pin": [1.2]})


# Comparison

def sweep(scale):
    return {name: np.linspace(7.8e-6, 12.4e-6, 32) * scale for name in OUTPUTS}


def test_error_is_worst_output_and_code_in_both_orders():
    transistors = sweep(1.0)
    high = sweep(1.0)
    high["snk3"][5] *= 1.004
    high["src0"][20] *= 0.997
    assert model.error_pct(high, transistors) == pytest.approx(0.4, rel=1e-6)
    low = sweep(1.0)
    low["src0"][5] *= 0.996
    low["snk3"][20] *= 1.003
    assert model.error_pct(low, transistors) == pytest.approx(0.4, rel=1e-6)


def test_error_is_relative_to_transistors():
    assert model.error_pct(sweep(1.01), sweep(1.0)) == pytest.approx(1.0, rel=1e-6)
    assert model.error_pct(sweep(0.5), sweep(1.0)) == pytest.approx(50.0, rel=1e-6)


def test_error_rejects_bad_tables():
    short = {name: values[:31] for name, values in sweep(1.0).items()}
    with pytest.raises(ModelError):
        model.error_pct(short, sweep(1.0))
    garbled = sweep(1.0)
    garbled["snk1"][3] = np.nan
    with pytest.raises(ModelError):
        model.error_pct(garbled, sweep(1.0))
    with pytest.raises(ModelError):
        model.error_pct(sweep(1.0), {name: -values for name, values in sweep(1.0).items()})


# Model deck

DECK = """* title
.include /somewhere/spice/leeward_bias.spice
xdut a b leeward_bias
.control
op
.endc
.end
"""


def test_model_deck_replaces_top_level():
    text = model.model_deck(DECK, model.model_card({"ratio": 0.5}), "/tmp/model.osdi")
    assert "spice/leeward_bias.spice" not in text
    assert ".subckt leeward_bias vdd vss vref" in text
    assert "+ ratio=0.5" in text
    lines = text.splitlines()
    assert lines[lines.index(".control") + 1] == "pre_osdi /tmp/model.osdi"


def test_model_deck_passes_the_enables_in_port_order():
    text = model.model_deck(DECK, model.model_card({"ratio": 0.5}), "/tmp/model.osdi")
    ports = ("vdd vss vref trim0 trim1 trim2 trim3 trim4 pd en_src0 en_src1 en_src2 en_src3 "
             "en_snk0 en_snk1 en_snk2 en_snk3 src0 src1 src2 src3 snk0 snk1 snk2 snk3")
    assert f".subckt leeward_bias {ports}" in text
    assert f"nmodel {ports} leeward_bias_fit" in text


def test_model_deck_drops_the_wire_loads():
    deck = DECK.replace("xdut a b leeward_bias",
                        ".include /somewhere/spice/leeward_loads.spice\nxdut a b leeward_bias_loaded")
    text = model.model_deck(deck, model.model_card({"ratio": 0.5}), "/tmp/model.osdi")
    assert "leeward_loads.spice" not in text
    assert "xloads" not in text
    lines = text.splitlines()
    wrapper = lines.index(".subckt leeward_bias_loaded " + model.TOP_PORTS)
    assert lines[wrapper + 1] == "xcore " + model.TOP_PORTS + " leeward_bias"
    assert lines.index(".ends leeward_bias") < wrapper


def test_model_deck_needs_the_top_level_once():
    with pytest.raises(ModelError):
        model.model_deck(DECK.replace("spice/leeward_bias.spice", "other.spice"), "", "x.osdi")
    with pytest.raises(ModelError):
        model.model_card({"ratio": float("nan")})


# Compiled model against its own equation

def printed_currents(folder, deck):
    """Run a deck and read the currents that its control block prints."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        if line.strip().startswith("i(") and "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def test_compiled_model_gives_its_equation(tmp_path):
    osdi = tmp_path / "leeward_bias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "leeward_bias.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    parameters = dict(LADDER, ratio=0.5, voffset=1e-3, voffset_slope=0, lambda_snk=0)
    parameters.update({f"slope_{name}": 0 for name in OUTPUTS})
    parameters.update(gain_src1=1.02, gain_snk2=0.97, lambda_src=0.01, slope_snk2=0.05)

    # code 19 at 1.9 V, src1 at 0.8 V, snk2 at 0.9 V
    deck = """* model check
.include spice/leeward_bias.spice
vdd vdd 0 1.9
vref vref 0 1.2
vt0 trim0 0 1.9
vt1 trim1 0 1.9
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 1.9
vpd pd 0 0
vsrc1 src1 0 0.8
vsnk2 snk2 0 0.9
vsrc0 src0 0 0.95
vsrc2 src2 0 0.95
vsrc3 src3 0 0.95
vsnk0 snk0 0 0.95
vsnk1 snk1 0 0.95
vsnk3 snk3 0 0.95
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pd vdd vdd vdd vdd vdd vdd vdd vdd
+ src0 src1 src2 src3 snk0 snk1 snk2 snk3 leeward_bias
.control
op
print i(vsrc1) i(vsnk2)
.endc
.end
"""
    (tmp_path / "check.spice").write_text(
        model.model_deck(deck, model.model_card(parameters), osdi))
    values = printed_currents(tmp_path, "check.spice")

    resistance = ladder_resistance([19])[0]
    iref = (0.5 * 1.2 + 1e-3) / resistance
    # A sourced current enters its meter at src1, a sunk one leaves it at snk2
    assert values["i(vsrc1)"] == pytest.approx(1.02 * iref * (1 + 0.01 * (1.1 - 0.95)), rel=1e-5)
    assert -values["i(vsnk2)"] == pytest.approx(0.97 * (1 + 0.05 * 0.1) * iref, rel=1e-5)


def test_compiled_model_steers_disabled_outputs_into_the_supply(tmp_path):
    osdi = tmp_path / "leeward_bias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "leeward_bias.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    parameters = dict(LADDER, ratio=0.5, voffset=0, voffset_slope=0, iq=50e-6, iq_slope=0)
    parameters.update({f"slope_{name}": 0 for name in OUTPUTS})
    parameters.update(gain_src1=1.02, gain_snk2=0.97)

    # Two models, all enabled and with src1 and snk2 disabled, outputs at mid-rail
    outputs = "src0 src1 src2 src3 snk0 snk1 snk2 snk3"
    lines = ["* enable check", ".include spice/leeward_bias.spice", "vref vref 0 1.2",
             "vhigh high 0 1.8", "vlow low 0 0"]
    for copy, enables in (("on", "high " * 8), ("off", "high low high high high high low high")):
        lines.append(f"vdd{copy} vdd{copy} 0 1.8")
        lines += [f"v{name}{copy} {name}{copy} 0 0.9" for name in outputs.split()]
        pins = " ".join(f"{name}{copy}" for name in outputs.split())
        lines.append(f"x{copy} vdd{copy} 0 vref low low low low low low {enables.strip()} "
                     f"{pins} leeward_bias")
    lines += [".control", "op", "print i(vddon) i(vddoff) i(vsrc1off) i(vsnk2off)", ".endc", ".end"]
    (tmp_path / "check.spice").write_text(
        model.model_deck("\n".join(lines) + "\n", model.model_card(parameters), osdi))
    values = printed_currents(tmp_path, "check.spice")

    # The source's current stays in the supply, the sink's is added to it
    iref = 0.5 * 1.2 / LADDER["rladder"]
    assert abs(values["i(vsrc1off)"]) < 1e-15
    assert abs(values["i(vsnk2off)"]) < 1e-15
    assert values["i(vddon)"] - values["i(vddoff)"] == pytest.approx(0.97 * iref, rel=1e-4)


# Enable patterns

PATTERNS = np.array([255, 0, 1, 2, 4, 8, 16, 32, 64, 128, 85, 170, 15], dtype=float)


def pattern_table(scale=1.0, leak=1e-12, patterns=PATTERNS):
    """Enable table with 9.7 uA on each enabled pin and leak on each disabled one."""
    table = {"pattern": np.array(patterns, dtype=float)}
    for index, name in enumerate(OUTPUTS):
        on = model.enabled(table["pattern"], index)
        table[name] = np.where(on, 9.7e-6 * scale, leak)
    disabled_sinks = sum(~model.enabled(table["pattern"], index) for index in range(4, 8))
    table["supply"] = (106e-6 + 9.7e-6 * disabled_sinks) * scale
    return table


def test_enable_error_is_worst_enabled_output():
    transistors = pattern_table()
    fitted = pattern_table()
    fitted["snk1"][0] *= 1.003
    fitted["src2"][4] *= 0.995
    assert model.enable_error_pct(fitted, transistors) == pytest.approx(0.5, rel=1e-6)
    assert model.enable_error_pct(pattern_table(1.01), transistors) == pytest.approx(1.0, rel=1e-6)


def test_enable_error_ignores_disabled_outputs():
    assert model.enable_error_pct(pattern_table(leak=0), pattern_table(leak=8e-9)) == 0


def test_disabled_current_is_largest_disabled_pin_in_na():
    table = pattern_table(leak=2e-12)
    table["snk3"][1] = -7e-9
    table["src0"][0] = 20e-6
    assert model.disabled_na(table) == pytest.approx(7.0, rel=1e-9)


def test_supply_error_over_patterns():
    transistors = pattern_table()
    fitted = pattern_table()
    fitted["supply"][1] *= 1.002
    assert model.supply_error_pct(fitted, transistors) == pytest.approx(0.2, rel=1e-6)


def test_enable_figures_reject_bad_tables():
    with pytest.raises(ModelError):
        model.enable_error_pct(pattern_table(patterns=PATTERNS[:7]),
                               pattern_table(patterns=PATTERNS[:7]))
    with pytest.raises(ModelError):
        model.enable_error_pct(pattern_table(patterns=PATTERNS[::-1]), pattern_table())
    with pytest.raises(ModelError):
        model.enable_error_pct(pattern_table(patterns=[0] * 8), pattern_table(patterns=[0] * 8))
    with pytest.raises(ModelError):
        model.disabled_na(pattern_table(patterns=[255] * 8))
    garbled = pattern_table()
    garbled["src3"][0] = np.nan
    with pytest.raises(ModelError):
        model.enable_error_pct(pattern_table(), garbled)
    with pytest.raises(ModelError):
        model.enable_error_pct(pattern_table(), pattern_table(-1.0))


def write_patterns(path, table):
    columns = ("pattern",) + OUTPUTS + ("supply",)
    rows = [" ".join(columns)]
    rows += [" ".join(f"{table[name][row]:.8e}" for name in columns)
             for row in range(len(table["pattern"]))]
    path.write_text("\n".join(rows) + "\n")


def test_read_patterns_round_trip_and_bad_rows(tmp_path):
    path = tmp_path / "model_enables.dat"
    write_patterns(path, pattern_table())
    table = model.read_patterns(path)
    assert list(table["pattern"]) == list(PATTERNS)
    assert table["snk0"][6] == pytest.approx(9.7e-6)

    for patterns in (np.r_[PATTERNS[:-1], -1], np.r_[PATTERNS[:-1], 0], np.r_[PATTERNS[:-1], 256]):
        write_patterns(path, pattern_table(patterns=patterns))
        with pytest.raises(ModelError):
            model.read_patterns(path)
    path.write_text("pattern src0\n255 9.7e-6\n")
    with pytest.raises(ModelError):
        model.read_patterns(path)


# Temperature record

def test_drift_summary_trims_at_27_and_takes_worst_temperature():
    temperatures = (-40, 27, 85)
    codes = np.arange(32)
    tables = []
    for temperature in temperatures:
        scale = 1 - 4e-4 * (temperature - 27)
        table = {"code": codes}
        for name in OUTPUTS:
            table[name] = (7.8e-6 + codes * 0.15e-6) * scale
        tables.append(table)
    code, worst = model.drift_summary(tables, temperatures)
    assert code == 15
    current = 7.8e-6 + 15 * 0.15e-6
    assert worst == pytest.approx(abs(current * (1 + 4e-4 * 67) - 10e-6) / 10e-6 * 100, rel=1e-9)


def test_drift_summary_needs_27_c():
    with pytest.raises(ModelError):
        model.drift_summary([sweep(1.0)] * 2, (-40, 85))
