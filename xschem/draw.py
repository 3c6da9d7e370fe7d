#!/usr/bin/env python3
"""Leaf schematic writer"""

import argparse
import importlib.util
import math
import re
import sys
import textwrap
from pathlib import Path

from leafdef import fmt

XSCHEM_DIR = Path(__file__).absolute().parent
LEAF_DIR = XSCHEM_DIR / "leaves"
VERSION = "xschem version=3.4.7 file_version=1.2"
ORIGIN = "Typed out by xschem/draw.py"
NOTE = ORIGIN + " from xschem/leaves/{}.py. Do not edit by hand."

MOS_MODELS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")

# layout grid
COLUMNS = 4
PITCH_X = 440
PITCH_Y = 320
DEVICE_X = 400
PIN_PITCH = 40
WHY_WIDTH = 30


class DrawError(Exception):
    pass


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attributes(pairs):
    return " ".join(f"{key}={value}" for key, value in pairs)


# map a device to its kit symbol
def device_view(device):
    kind = type(device).__name__
    if kind == "Mos":
        if device.model not in MOS_MODELS:
            raise DrawError(f"{device.name}: no kit symbol for model {device.model}")
        junction = device.junctions()
        pairs = [("name", device.name), ("model", device.model),
                 ("W", fmt(device.w)), ("L", fmt(device.l)), ("nf", device.nf), ("mult", 1),
                 ("ad", fmt(junction["ad"])), ("as", fmt(junction["as"])),
                 ("pd", fmt(junction["pd"])), ("ps", fmt(junction["ps"])),
                 ("nrd", fmt(0.29 / device.w)), ("nrs", fmt(0.29 / device.w)),
                 ("sa", 0), ("sb", 0), ("sd", 0), ("spiceprefix", "X")]

        # The kit PMOS symbols have the source on top and the drain below.
        top, bottom = device.d, device.s
        if device.model.startswith("pfet"):
            top, bottom = bottom, top

        # terminals as pin x, pin y, stub end x, stub end y, net, label flip
        terminals = [(20, -30, 20, -70, top, 0),
                     (-20, 0, -60, 0, device.g, 0),
                     (20, 30, 20, 70, bottom, 0),
                     (20, 0, 150, 0, device.b, 1)]
        return f"sky130_fd_pr/{device.model}.sym", pairs, terminals, (35, 30)
    if kind == "Res":
        pairs = [("name", device.name), ("model", "res_high_po"),
                 ("W", fmt(device.w)), ("L", fmt(device.l)), ("mult", 1), ("spiceprefix", "X")]
        # The kit symbol netlists its bottom pin (M) first, so that pin takes p to keep
        # the node order of Leaf.spice(). The resistor itself is symmetric.
        terminals = [(0, 30, 0, 70, device.p, 0),
                     (0, -30, 0, -70, device.m, 0),
                     (-20, 0, -60, 0, device.b, 0)]
        return "sky130_fd_pr/res_high_po.sym", pairs, terminals, (15, 35)
    if kind == "Cap":
        pairs = [("name", device.name), ("model", "cap_mim_m3_1"),
                 ("W", fmt(device.w)), ("L", fmt(device.l)), ("MF", 1), ("spiceprefix", "X")]
        terminals = [(0, -30, 0, -70, device.top, 0),
                     (0, 30, 0, 70, device.bottom, 0)]
        return "sky130_fd_pr/cap_mim_m3_1.sym", pairs, terminals, (15, 40)
    raise DrawError(f"{device.name}: unknown device type {kind}")


def check_names(leaf):
    names = [leaf.name] + list(leaf.ports) + [device.name for device in leaf.devices]
    for device in leaf.devices:
        names += [terminal[4] for terminal in device_view(device)[2]]

    # Brackets, colons and commas are bus syntax to xschem, so only plain names pass.
    for name in names:
        if not NAME.match(name):
            raise DrawError(f"{leaf.name}: name {name!r} is not a plain identifier")

    devices = [device.name for device in leaf.devices]
    for label, items in (("port", leaf.ports), ("device", devices)):
        repeated = sorted({item for item in items if items.count(item) > 1})
        if repeated:
            raise DrawError(f"{leaf.name}: repeated {label} {', '.join(repeated)}")


# Leaf has no port directions, so a port that reaches only gates is drawn as ipin and
# every other port, supplies included, as iopin.
def port_kinds(leaf):
    gates = set()
    others = set()
    for device in leaf.devices:
        if type(device).__name__ == "Mos":
            gates.add(device.g)
            others.update([device.d, device.s, device.b])
        else:
            others.update(terminal[4] for terminal in device_view(device)[2])

    kinds = {}
    for port in leaf.ports:
        supply = port.startswith(("vdd", "vss"))
        kinds[port] = "ipin" if port in gates and port not in others and not supply else "iopin"
    return kinds


def schematic(leaf):
    check_names(leaf)
    kinds = port_kinds(leaf)
    lines = [f"v {{{VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # put the note first
    lines.append(f"T {{{escape(NOTE.format(leaf.name))}}} 0 -240 0 0 0.4 0.4 {{}}")

    # place ports in subcircuit order
    for index, port in enumerate(leaf.ports):
        lines.append(f"C {{{kinds[port]}.sym}} 0 {index * PIN_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")

    # place devices, every terminal on a labelled stub
    columns = max(COLUMNS, math.ceil(math.sqrt(len(leaf.devices))))
    label_count = 0
    for index, device in enumerate(leaf.devices):
        x = DEVICE_X + (index % columns) * PITCH_X
        y = (index // columns) * PITCH_Y
        symbol, pairs, terminals, why_at = device_view(device)
        if device.why:
            why = "\n".join(textwrap.wrap(device.why, WHY_WIDTH))
            lines.append(f"T {{{escape(why)}}} {x + why_at[0]} {y + why_at[1]} 0 0 0.25 0.25 {{}}")
        for pin_x, pin_y, end_x, end_y, net, _ in terminals:
            lines.append(f"N {x + pin_x} {y + pin_y} {x + end_x} {y + end_y} {{lab={net}}}")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(pairs)}}}")
        for _, _, end_x, end_y, net, flip in terminals:
            label_count += 1
            lines.append(f"C {{lab_pin.sym}} {x + end_x} {y + end_y} 0 {flip} "
                         f"{{name=l{label_count} lab={net}}}")
    return "\n".join(lines) + "\n"


# draw a box, inputs left, the rest right
def symbol(leaf):
    check_names(leaf)
    kinds = port_kinds(leaf)
    left = [port for port in leaf.ports if kinds[port] == "ipin"]
    right = [port for port in leaf.ports if kinds[port] != "ipin"]
    longest = (max((len(port) for port in left), default=0)
               + max((len(port) for port in right), default=0))
    half = max(60, 10 * math.ceil((7 * longest + 30) / 20))
    rows = max(len(left), len(right), 1)
    top = -20
    bottom = rows * 20

    lines = [f"v {{{VERSION}", f"* {NOTE.format(leaf.name)}", "}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}"]
    for x1, y1, x2, y2 in ((-half, top, half, top), (half, top, half, bottom),
                           (half, bottom, -half, bottom), (-half, bottom, -half, top)):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # Pins go in port order, because xschem takes the .subckt port order from this file.
    for port in leaf.ports:
        if kinds[port] == "ipin":
            y = left.index(port) * 20
            pin_x, text_x, justify, direction = -half - 20, -half + 5, 0, "in"
        else:
            y = right.index(port) * 20
            pin_x, text_x, justify, direction = half + 20, half - 5, 1, "inout"
        edge = -half if pin_x < 0 else half
        lines.append(f"L 4 {pin_x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {pin_x - 2.5} {y - 2.5} {pin_x + 2.5} {y + 2.5} "
                     f"{{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} {text_x} {y - 6} 0 {justify} 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {-half} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half} {bottom + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def load_leaves():
    leaves = []
    for path in sorted(LEAF_DIR.glob("*.py")):
        if path.name.startswith("_"):
            continue
        spec = importlib.util.spec_from_file_location(f"leaves.{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        leaf = getattr(module, "LEAF", None)
        if leaf is None:
            raise DrawError(f"{path}: no LEAF defined")
        if leaf.name != path.stem:
            raise DrawError(f"{path}: LEAF is named {leaf.name}, not {path.stem}")
        leaves.append(leaf)
    if not leaves:
        raise DrawError(f"no leaf tables in {LEAF_DIR}")
    return leaves


def outputs(leaf):
    return {XSCHEM_DIR / f"{leaf.name}.sch": schematic(leaf),
            XSCHEM_DIR / f"{leaf.name}.sym": symbol(leaf)}


def main():
    parser = argparse.ArgumentParser(description="Write the leaf schematics and symbols.")
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero if a committed .sch or .sym differs")
    options = parser.parse_args()

    # build every file in memory
    try:
        leaves = load_leaves()
        files = {}
        for leaf in leaves:
            files.update(outputs(leaf))
    except DrawError as error:
        sys.exit(f"draw.py: {error}")

    # find generated files whose leaf is gone
    orphans = [path for path in sorted(XSCHEM_DIR.glob("*.sch")) + sorted(XSCHEM_DIR.glob("*.sym"))
               if path not in files and ORIGIN in path.read_text()]

    # compare only
    if options.check:
        stale = [path for path, text in files.items()
                 if not path.exists() or path.read_text() != text]
        for path in stale:
            print(f"differs from its leaf table: {path.relative_to(XSCHEM_DIR.parent)}")
        for path in orphans:
            print(f"no leaf table left: {path.relative_to(XSCHEM_DIR.parent)}")
        if stale or orphans:
            sys.exit("draw.py: run python3 xschem/draw.py and commit the result")
        print(f"draw.py: {len(files)} files match {len(leaves)} leaf tables")
        return

    # Unchanged files keep their time stamps, so make netlists only what changed.
    for path, text in files.items():
        if path.exists() and path.read_text() == text:
            continue
        path.write_text(text)
        print(f"wrote {path.relative_to(XSCHEM_DIR.parent)}")
    for path in orphans:
        print(f"no leaf table left, delete by hand: {path.relative_to(XSCHEM_DIR.parent)}")
    print(f"draw.py: {len(leaves)} leaf tables")


if __name__ == "__main__":
    main()
