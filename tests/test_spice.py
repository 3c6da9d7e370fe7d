"""Deck composition, ngspice run and wrdata reader tests."""

import numpy as np
import pytest

from leeward.spice import (
    TOP_PORTS, SimulationError, compose, corner_header, parse_number, read_wrdata, run_deck,
    signoff_setup,
)

DIVIDER = """* divider for the runner test
.param vtop=2
v1 top 0 dc {vtop} ac 1
r1 top mid 3k
r2 mid 0 1k
c1 mid 0 1n
.control
set wr_singlescale
set wr_vecnames
op
let half = v(mid)
let drawn = -i(v1)
wrdata divider.dat half drawn
ac dec 5 1k 10meg
let gain = v(mid)
wrdata gain.dat gain
.endc
.end
"""


# Composition

def test_compose(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* corner test\n.temp 27\n")
    netlist.write_text("* leaves\n")
    deck = root / "benches" / "small.spice"
    deck.write_text(
        "* small bench\n"
        ".param code=19\n"
        ".param vdd=1.8 ramp = 1e-6\n"
        ".param other=3\n"
        ".include spice/top.spice\n"
        ".lib 'models/corners.lib' tt\n"
        ".include /abs/kept.spice\n"
        "v1 a 0 {vdd}\n"
        ".end\n"
    )

    text = compose(deck, header, netlist, code=7, params={"vdd": "1.62", "RAMP": "1e-3"}, root=root)
    lines = text.splitlines()
    assert lines[0] == "* small bench"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"
    assert ".param code=7" in lines
    assert ".param vdd=1.62 ramp = 1e-3" in lines
    assert ".param other=3" in lines
    assert f".include {(root / 'spice' / 'top.spice').resolve()}" in lines
    assert f".lib '{(root / 'models' / 'corners.lib').resolve()}' tt" in lines
    assert ".include /abs/kept.spice" in lines
    assert "v1 a 0 {vdd}" in lines
    assert text.count("* small bench") == 1
    assert "code=19" not in text


LOADED_DECK = """* loaded bench
.include spice/leeward_bias.spice
.include spice/leeward_loads.spice
xdut a b leeward_bias_loaded
.end
"""


def test_compose_keeps_the_loads_for_leaf_netlists(tmp_path):
    deck = tmp_path / "benches" / "loaded.spice"
    deck.parent.mkdir()
    deck.write_text(LOADED_DECK)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt leeward_bank a b\n.ends\n.subckt leeward_bias_other a\n.ends\n")
    text = compose(deck, tmp_path / "h", netlist, root=tmp_path)
    assert f".include {(tmp_path / 'spice' / 'leeward_bias.spice').resolve()}" in text
    assert f".include {(tmp_path / 'spice' / 'leeward_loads.spice').resolve()}" in text
    assert "xcore" not in text


def test_compose_drops_the_loads_for_the_flat_top_level(tmp_path):
    deck = tmp_path / "benches" / "loaded.spice"
    deck.parent.mkdir()
    deck.write_text(LOADED_DECK)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* flat\n.SUBCKT leeward_bias vdd vss\n.ends\n")
    lines = compose(deck, tmp_path / "h", netlist, root=tmp_path).splitlines()
    assert not [line for line in lines if line.startswith(".include") and "spice/leeward_" in line]
    wrapper = lines.index(".subckt leeward_bias_loaded " + TOP_PORTS)
    assert lines[wrapper + 1] == "xcore " + TOP_PORTS + " leeward_bias"
    assert lines[wrapper + 2] == ".ends leeward_bias_loaded"
    assert "xdut a b leeward_bias_loaded" in lines


def test_compose_needs_the_netlist_to_place_the_loads(tmp_path):
    deck = tmp_path / "loaded.spice"
    deck.write_text(LOADED_DECK)
    with pytest.raises(SimulationError, match="not found"):
        compose(deck, tmp_path / "h", tmp_path / "missing.spice", root=tmp_path)


def test_compose_needs_code_line(tmp_path):
    deck = tmp_path / "nocode.spice"
    deck.write_text("* no code\nv1 a 0 1\n.end\n")
    with pytest.raises(SimulationError, match="code"):
        compose(deck, tmp_path / "h", tmp_path / "n", code=3, root=tmp_path)


def test_compose_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        compose(tmp_path / "none.spice", tmp_path / "h", tmp_path / "n", root=tmp_path)


# Setups and headers

def test_signoff_setup_params(tmp_path):
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss",
        "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "4",
        "SIGNOFF_RAMP": "1m", "SIGNOFF_VREF": "1.2",
    }
    setup = signoff_setup(environ)
    assert setup.params == {"vdd": "1.62", "ramp": "1m", "vref": "1.2"}
    assert setup.vdd == pytest.approx(1.62)
    assert signoff_setup({}) is None

    del environ["SIGNOFF_NETLIST"]
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        signoff_setup(environ)


def test_corner_header_on_fake_kit(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/ss.spice",
                 "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice"]:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("")

    lines = corner_header("ss_cold", pdk_root=tmp_path, extra_params={"ramp": "1e-6"}).splitlines()
    assert lines[0] == "* corner ss_cold"
    assert f".include {combined / 'corners/ss.spice'}" in lines
    assert lines[-4:] == [".temp -40", ".param vdd=1.62", ".param vref=1.2", ".param ramp=1e-6"]


def test_corner_header_wrong_kit(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        corner_header("tt", pdk_root=tmp_path / "nokit")
    with pytest.raises(SimulationError, match="unknown corner"):
        corner_header("nokit", pdk_root=tmp_path)


@pytest.mark.parametrize("text, value", [("1.62", 1.62), ("1e-6", 1e-6), ("10u", 1e-5),
                                         ("1MEG", 1e6), ("2.5ns", 2.5e-9), ("-3m", -3e-3)])
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


def test_parse_number_rejects_words():
    with pytest.raises(SimulationError):
        parse_number("fast")


# Running ngspice

def test_ngspice_divider(tmp_path):
    log = run_deck(DIVIDER, tmp_path, outputs=["divider.dat", "gain.dat"])
    assert log.is_file()

    data = read_wrdata(tmp_path / "divider.dat")
    assert data["half"] == pytest.approx([0.5], rel=1e-6)
    assert data["drawn"] == pytest.approx([0.5e-3], rel=1e-6)
    assert list(read_wrdata(tmp_path / "divider.dat", scale=False)) == ["half", "drawn"]

    # The AC gain comes back complex, with a real frequency scale
    ac = read_wrdata(tmp_path / "gain.dat")
    frequency = ac["frequency"]
    assert not np.iscomplexobj(frequency)
    expected = 0.25 / (1 + 1j * 2 * np.pi * frequency * 750 * 1e-9)
    assert np.iscomplexobj(ac["gain"])
    assert np.allclose(ac["gain"], expected, rtol=1e-4)


def test_ngspice_error_fails(tmp_path):
    deck = DIVIDER.replace("let half = v(mid)", "let half = v(nowhere)")
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_deck(deck, tmp_path, outputs=["divider.dat"])


def test_ngspice_missing_output_fails(tmp_path):
    (tmp_path / "other.dat").write_text(" old 1\n")
    deck = DIVIDER.replace("wrdata gain.dat gain", "")
    with pytest.raises(SimulationError, match="wrote no"):
        run_deck(deck, tmp_path, outputs=["divider.dat", "gain.dat"])


def test_stale_output_is_removed(tmp_path):
    (tmp_path / "gain.dat").write_text(" frequency gain gain\n 1 2 3\n")
    deck = DIVIDER.replace("wrdata gain.dat gain", "")
    with pytest.raises(SimulationError, match="wrote no"):
        run_deck(deck, tmp_path, outputs=["gain.dat"])


# Reading wrdata files

def write(tmp_path, text):
    path = tmp_path / "case.dat"
    path.write_text(text)
    return path


def test_read_scale_written_again(tmp_path):
    path = write(tmp_path, " code code cur\n 0 0 1e-5\n 1 1 2e-5\n")
    data = read_wrdata(path)
    assert list(data) == ["code", "cur"]
    assert data["cur"] == pytest.approx([1e-5, 2e-5])


def test_read_complex_scale_written_again(tmp_path):
    path = write(tmp_path, " frequency frequency frequency loop loop\n 1e3 1e3 0 2 -1\n")
    data = read_wrdata(path)
    assert not np.iscomplexobj(data["frequency"])
    assert data["loop"][0] == 2 - 1j


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 1.0 2.0\n 3.0 4.0\n", "numbers, not column names"),
    (" time a\n", "no data rows"),
    (" time a\n 0 1\n 1\n", "line 3 has 1 fields"),
    (" time a\n 0 1x\n", "unreadable"),
    (" time a\n 0 nan\n", "non-finite"),
    (" time a b a\n 0 1 2 3\n", "appears twice"),
    (" time a a a\n 0 1 2 3\n", "3 neighbouring"),
    (" time a\n 0 1\n time a\n 1 2\n", "unreadable"),
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        read_wrdata(write(tmp_path, text))


def test_read_missing(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        read_wrdata(tmp_path / "none.dat")
