"""Deck composition and ngspice runs."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PROJECT_ROOT = Path(__file__).resolve().parent.parent

# Every run folder gets this .spiceinit. The PDK asks for hsa mode so that
# nf and W are read as the BSIM compatibility rules expect.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

VREF = 1.2

# The top level and its wire loads, as the benches include them
TOP_INCLUDE = "spice/leeward_bias.spice"
LOADS_INCLUDE = "spice/leeward_loads.spice"
TOP_PORTS = ("vdd vss vref trim0 trim1 trim2 trim3 trim4 pd "
             "en_src0 en_src1 en_src2 en_src3 en_snk0 en_snk1 en_snk2 en_snk3 "
             "src0 src1 src2 src3 snk0 snk1 snk2 snk3")
TOP_DEFINED = re.compile(r"^\s*\.subckt\s+leeward_bias\s", re.IGNORECASE | re.MULTILINE)

# Signoff variables that are not deck parameters
NOT_PARAMS = {"HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "TEMP", "SEED"}

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
    re.IGNORECASE,
)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\b", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)(\s*=\s*)(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s]+)")


class SimulationError(Exception):
    """A deck could not be composed, run or read back."""


@dataclass(frozen=True)
class Corner:
    process: str
    rescap: str
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("tt", "nom", 27, 1.8),
    "ss_cold": Corner("ss", "high", -40, 1.62),
    "ff_hot": Corner("ff", "low", 85, 1.98),
}

# Crossings of the ranges, run outside sign-off by make crossings
CROSSINGS = {
    "ss_cold_high_vdd": Corner("ss", "high", -40, 1.98),
    "ff_hot_low_vdd": Corner("ff", "low", 85, 1.62),
    "ss_cold_low_rc": Corner("ss", "low", -40, 1.62),
    "ff_hot_high_rc": Corner("ff", "high", 85, 1.98),
    "sf_cold": Corner("sf", "nom", -40, 1.8),
    "sf_hot": Corner("sf", "nom", 85, 1.8),
    "fs_cold": Corner("fs", "nom", -40, 1.8),
    "fs_hot": Corner("fs", "nom", 85, 1.8),
    "ss_hot_high_rc": Corner("ss", "high", 85, 1.62),
}
ALL_CORNERS = {**CORNERS, **CROSSINGS}


@dataclass
class Setup:
    """Where a bench gets its header, netlist, run folder and parameters."""

    header: Path
    netlist: Path
    run_dir: Path
    corner: str
    vdd: float | None
    params: dict = field(default_factory=dict)
    root: Path = PROJECT_ROOT
    signoff: bool = False


def parse_number(text):
    """Read a SPICE number such as 1.62, 1e-6 or 10u."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise SimulationError(f"cannot read {text!r} as a number")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def note(message):
    """Write a progress or warning line to stderr."""
    print(message, file=sys.stderr, flush=True)


# Corner headers

def corner_header(name, pdk_root=None, extra_params=None):
    """Text of a header for one of the standalone corners."""
    if name not in ALL_CORNERS:
        raise SimulationError(f"unknown corner {name!r}, expected one of {', '.join(ALL_CORNERS)}")
    corner = ALL_CORNERS[name]

    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimulationError("PDK_ROOT is not set, so the corner header cannot be built")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"

    # Collect model files
    level = {"nom": "typical"}.get(corner.rescap, corner.rescap)
    rescap = f"res_{level}__cap_{level}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.rescap}.spice",
        f"continuous/parameters_cap_{corner.rescap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [str(combined / path) for path in files if not (combined / path).is_file()]
    if missing:
        raise SimulationError("PDK model files not found: " + ", ".join(missing))

    # Write header lines
    lines = [f"* corner {name}"]
    for switch in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                   "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {switch}")
    lines += [f".include {combined / path}" for path in files]
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    lines.append(f".param vref={VREF:g}")
    for key, value in (extra_params or {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


# Run setups

def signoff_setup(environ=None, root=PROJECT_ROOT):
    """Setup from the SIGNOFF_* variables, or None outside signoff."""
    environ = os.environ if environ is None else environ
    if not environ.get("SIGNOFF_HEADER"):
        return None

    for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environ.get(key):
            raise SimulationError(f"SIGNOFF_HEADER is set but {key} is not")

    params = {}
    for key, value in environ.items():
        if key.startswith("SIGNOFF_") and key[8:] not in NOT_PARAMS:
            params[key[8:].lower()] = value
    vdd = parse_number(environ["SIGNOFF_VDD"]) if environ.get("SIGNOFF_VDD") else None

    return Setup(
        header=Path(environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
        run_dir=Path(environ["SIGNOFF_DIR"]).resolve(),
        corner=environ.get("SIGNOFF_CORNER", ""),
        vdd=vdd,
        params=params,
        root=Path(root),
        signoff=True,
    )


def standalone_setup(bench, corner="tt", root=PROJECT_ROOT, ramp=None, pdk_root=None,
                     extracted=False, temp=None):
    """Setup with a generated header and the leaf netlists from build/."""
    root = Path(root).resolve()
    extra = {"ramp": ramp} if ramp is not None else {}
    header_text = corner_header(corner, pdk_root, extra)
    if temp is not None:
        header_text = re.sub(r"^\.temp .*$", f".temp {temp:g}", header_text, flags=re.MULTILINE)

    leaves = sorted((root / "build").glob("leeward_*.spice"))
    if not leaves:
        raise SimulationError(f"no leaf netlists match {root / 'build' / 'leeward_*.spice'}")

    # Drawn leaves take their extracted netlist in place of the schematic.
    if extracted:
        drawn = {path.name: path for path in (root / "build" / "extracted").glob("leeward_*.spice")}
        if not drawn:
            raise SimulationError(f"no extracted netlists in {root / 'build' / 'extracted'}")
        leaves = [drawn.get(leaf.name, leaf) for leaf in leaves]

    run_dir = root / "build" / "run" / bench / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    netlist = run_dir / "netlist.spice"
    header.write_text(header_text)
    netlist.write_text("".join(f"* from {leaf}\n" + leaf.read_text() + "\n" for leaf in leaves))

    params = {"vdd": f"{ALL_CORNERS[corner].vdd:g}", "vref": f"{VREF:g}"}
    params.update(extra)
    return Setup(header, netlist, run_dir, corner, ALL_CORNERS[corner].vdd, params, root)


# Composition

def _substitute(line, values, found):
    """Replace the values of the named assignments on a .param line."""
    def replace(match):
        name = match.group(1).lower()
        if name in values:
            found.add(name)
            return f"{match.group(1)}{match.group(2)}{values[name]}"
        return match.group(0)

    head = PARAM.match(line)
    start = head.end() if head else 0
    return line[:start] + ASSIGNMENT.sub(replace, line[start:])


def includes(line, path):
    """Whether a line includes the project file at path."""
    match = INCLUDE.match(line)
    if not match:
        return False
    target = match.group(3).replace("\\", "/")
    return target == path or target.endswith("/" + path)


def unloaded_top():
    """Lines that define the loaded top level as a plain call of leeward_bias."""
    return [
        "* no wire loads, because the netlist carries its own wiring",
        f".subckt leeward_bias_loaded {TOP_PORTS}",
        f"xcore {TOP_PORTS} leeward_bias",
        ".ends leeward_bias_loaded",
    ]


def _defines_top(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"netlist {netlist} not found")
    return bool(TOP_DEFINED.search(netlist.read_text(errors="replace")))


def _absolute_include(line, root):
    match = INCLUDE.match(line)
    if not match:
        return line
    lead, quote, path, rest = match.groups()
    if Path(path).is_absolute() or path.startswith(("$", "~")):
        return line
    return f"{lead}{quote}{(root / path).resolve()}{quote}{rest}"


def compose(deck, header, netlist, code=None, params=None, root=PROJECT_ROOT):
    """Text of a runnable deck: header, netlist, then the bench deck."""
    deck = Path(deck)
    root = Path(root).resolve()
    if not deck.is_file():
        raise SimulationError(f"deck {deck} not found")
    lines = deck.read_text().splitlines()
    if not lines:
        raise SimulationError(f"deck {deck} is empty")

    values = {name.lower(): str(value) for name, value in (params or {}).items()}
    if code is not None:
        values["code"] = str(int(code))

    # Rewrite the body. A netlist that defines the top level itself, as the
    # flat extraction of the drawn block does, carries its own wiring, so the
    # deck's top level and wire loads are left out.
    found = set()
    body = []
    in_param = False
    flat = None
    for line in lines[1:]:
        stripped = line.lstrip()
        if includes(line, TOP_INCLUDE) or includes(line, LOADS_INCLUDE):
            if flat is None:
                flat = _defines_top(netlist)
            if flat:
                in_param = False
                if includes(line, LOADS_INCLUDE):
                    body += unloaded_top()
                else:
                    body.append(f"* {TOP_INCLUDE} left out, the netlist defines leeward_bias")
                continue
        if PARAM.match(line):
            in_param = True
            line = _substitute(line, values, found)
        elif in_param and stripped.startswith("+"):
            line = _substitute(line, values, found)
        else:
            in_param = False
            line = _absolute_include(line, root)
        body.append(line)

    if code is not None and "code" not in found:
        raise SimulationError(f"deck {deck} has no .param code line to take the trim code")

    head = [
        lines[0],
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join(head + body) + "\n"


# Running

def run_deck(text, folder, outputs=(), name="deck.spice"):
    """Run a composed deck in its folder and check that it left its outputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Clear old results so that a stale file is never read as new
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")

    # Run ngspice
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", name], cwd=folder,
                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from error

    # Check the log
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if "Error" in line or "error:" in line]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) if errors else "no error line in the log"
        raise SimulationError(
            f"ngspice failed on {folder / name} (exit {result.returncode}): {detail} (log {log})"
        )
    if any("Transient op started" in line for line in lines):
        note(f"note: an operating point in {folder / name} needed the transient fallback")

    # Check outputs
    for output in outputs:
        path = folder / output
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {path} (log {log})")
        if path.stat().st_size == 0:
            raise SimulationError(f"ngspice left {path} empty (log {log})")
    return log


# Reading wrdata files

def read_wrdata(path, scale=True):
    """Columns of a wrdata file by name, complex vectors joined."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: file is empty")

    # Check the header line
    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise SimulationError(f"{path}: first line holds numbers, not column names")

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}"
            )
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            raise SimulationError(f"{path}: line {number} holds an unreadable number") from None
    if not rows:
        raise SimulationError(f"{path}: no data rows")
    data = np.array(rows)
    bad = [names[index] for index in range(len(names)) if not np.all(np.isfinite(data[:, index]))]
    if bad:
        raise SimulationError(f"{path}: non-finite values in {', '.join(sorted(set(bad)))}")

    # Group columns. The first column is always the plot scale. A complex
    # vector is written as two neighbouring columns with the same name.
    vectors = {}
    index = 1
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width > 2:
            raise SimulationError(f"{path}: {width} neighbouring columns named {name}")
        if name in vectors:
            raise SimulationError(f"{path}: column {name} appears twice")
        if width == 2:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            vectors[name] = data[:, index]
        index += width

    # Keep the scale real when it is written again as a complex vector
    scale_name = names[0]
    if scale_name in vectors and np.iscomplexobj(vectors[scale_name]):
        if np.all(vectors[scale_name].imag == 0):
            vectors[scale_name] = vectors[scale_name].real
    if not scale:
        return vectors
    result = {scale_name: data[:, 0]}
    result.update(vectors)
    return result
