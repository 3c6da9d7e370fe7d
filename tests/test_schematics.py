"""Leaf schematic checks"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import draw  # noqa: E402
from leafdef import Cap, Leaf, Mos, Res  # noqa: E402


def probe_leaf():
    return Leaf("leeward_probe", ["vss", "out", "en", "vdd", "spare"], [
        Mos("MN", "nfet_01v8", "out", "en", "mid", "vss", 4.0, 0.5, nf=2, why="switch"),
        Mos("MP", "pfet_01v8_lvt", "out", "bias", "vdd", "vdd", 3.0, 1.0, nf=3,
            why="load {braces}"),
        Res("R1", "mid", "vss", "vss", 1.41, 10.0, why="degeneration"),
        Cap("C1", "bias", "vss", 20.0, 10.0),
    ])


def parse_device(line):
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    assert len(models) == 1, f"no kit model in: {line}"
    model = models[0]
    params = {}
    for token in tokens[model + 1:]:
        assert "=" in token, f"unparsed parameter {token!r} in: {line}"
        key, value = token.split("=", 1)
        params[key] = float(value)
    return tokens[1:model], tokens[model], params


# parse the one .subckt of a netlist
def parse_subckt(text):
    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # split header and devices
    header = None
    devices = {}
    ended = False
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and header is None:
            header = tokens[1], tokens[2:]
        elif tokens[0].lower() == ".ends" and header and not ended:
            ended = True
        elif tokens[0].upper().startswith("X") and header and not ended:
            assert tokens[0] not in devices, f"repeated device {tokens[0]}"
            devices[tokens[0]] = parse_device(line)
        else:
            raise AssertionError(f"unparsed line: {line}")
    assert header and ended, "no complete .subckt"
    return header[0], header[1], devices


def assert_equivalent(leaf, netlist):
    name, ports, devices = parse_subckt(netlist)
    _, _, expected = parse_subckt(leaf.spice())
    assert name == leaf.name
    assert ports == list(leaf.ports)
    assert sorted(devices) == sorted(expected)
    for device, (nodes, model, params) in expected.items():
        got_nodes, got_model, got_params = devices[device]
        assert got_nodes == nodes, device
        assert got_model == model, device
        assert sorted(got_params) == sorted(params), device
        for key, value in params.items():
            assert math.isclose(got_params[key], value, rel_tol=1e-9), f"{device} {key}"


# run the project Makefile on folder/xschem
def make_netlists(folder):
    environment = dict(os.environ, HOME=str(folder / "home"))
    return subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(folder), "netlist"],
                          env=environment, capture_output=True, text=True, timeout=600)


def write_leaf(leaf, folder):
    (folder / "xschem").mkdir(exist_ok=True)
    (folder / "xschem" / f"{leaf.name}.sch").write_text(draw.schematic(leaf))
    (folder / "xschem" / f"{leaf.name}.sym").write_text(draw.symbol(leaf))


def test_probe_leaf_netlists_to_its_table(tmp_path):
    leaf = probe_leaf()
    write_leaf(leaf, tmp_path)

    # check the note comes first
    schematic = (tmp_path / "xschem" / f"{leaf.name}.sch").read_text()
    texts = [line for line in schematic.splitlines() if line.startswith("T {")]
    assert texts[0].startswith("T {" + draw.NOTE.format(leaf.name))

    # netlist and compare
    result = make_netlists(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert_equivalent(leaf, (tmp_path / "build" / f"{leaf.name}.spice").read_text())
    print(f"{leaf.name}: {len(leaf.devices)} devices match Leaf.spice()")


def test_floating_gate_stops_the_netlist(tmp_path):
    # move C1 off the gate of MP
    leaf = probe_leaf()
    leaf.devices[-1] = Cap("C1", "out", "vss", 20.0, 10.0)
    write_leaf(leaf, tmp_path)

    result = make_netlists(tmp_path)
    assert result.returncode != 0
    assert "undriven node: bias" in result.stdout
    assert not (tmp_path / "build" / f"{leaf.name}.spice").exists()
    print(f"{leaf.name}: undriven gate stops make")


def test_committed_schematics_are_current():
    result = subprocess.run([sys.executable, "xschem/draw.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr


def test_committed_schematics_netlist_to_their_tables(tmp_path):
    # copy the committed files
    leaves = draw.load_leaves()
    (tmp_path / "xschem").mkdir()
    for leaf in leaves:
        for suffix in (".sch", ".sym"):
            shutil.copy(ROOT / "xschem" / f"{leaf.name}{suffix}", tmp_path / "xschem")

    # netlist and compare
    result = make_netlists(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for leaf in leaves:
        assert_equivalent(leaf, (tmp_path / "build" / f"{leaf.name}.spice").read_text())
        print(f"{leaf.name}: {len(leaf.devices)} devices match Leaf.spice()")
