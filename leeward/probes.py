"""Device probes found by their nets."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
MARKER = re.compile(r"^\*\s*probes:\s*(\w+)\s*$")

# Benches instantiate the loaded top level as xdut, whose leaves sit in xcore
TOP = "xdut.xcore."


class ProbeError(Exception):
    """A netlist does not hold the devices that a probe needs."""


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    def ends(self):
        return {self.drain, self.source}


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ProbeError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuit_instances(text, cell):
    """X lines of one subcircuit, as (name, nodes and model without parameters)."""
    found = []
    inside = False
    present = False
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            present = present or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            found.append((tokens[0], [token for token in tokens[1:] if "=" not in token]))
    if not present:
        raise ProbeError(f"no subcircuit {cell} in the netlist")
    return found


def read_mos(text, cell):
    """MOS instances of one subcircuit, kit models only."""
    return [Mos(name, *plain[:4], plain[4]) for name, plain in subcircuit_instances(text, cell)
            if len(plain) == 5 and MOS_MODEL.match(plain[4])]


def vector(path, device, quantity):
    """ngspice name of a device quantity, path like xdut.xcore.xbank."""
    return f"@m.{path}{device.name.lower()}.m{device.model.lower()}[{quantity}]"


def margin_lines(devices, path):
    """Control lines for the saturation margin of every mirror unit and cascode."""
    names = []
    lines = []
    groups = [("p", "vdd", 6), ("n", "vss", 5)]
    for side, rail, count in groups:
        for index in range(count):
            node = f"{side}{index}"
            units = [device for device in devices if node in device.ends() and rail in device.ends()]
            cascodes = [device for device in devices
                        if node in device.ends() and rail not in device.ends()]
            for role, members in ((f"m{side}{index}", units), (f"m{side}c{index}", cascodes)):
                if not members:
                    raise ProbeError(f"no device for {role} on net {node}")
                for finger, device in enumerate(members):
                    name = f"{role}_f{finger}"
                    lines.append(f"let {name} = abs({vector(path, device, 'vds')})"
                                 f" - abs({vector(path, device, 'vdsat')})")
                    names.append(name)
    lines.append("wrdata margins.dat " + " ".join(names))
    return lines


def one_device(devices, gate, end, label):
    """The single device with this gate and one end on this net."""
    matches = [device for device in devices if device.gate == gate and end in device.ends()]
    if len(matches) != 1:
        raise ProbeError(f"{label}: expected one device with gate {gate} on {end}, "
                         f"found {len(matches)}")
    return matches[0]


def start_currents(netlist_text):
    """Drain-current vectors of both start-up devices."""
    selfbias = one_device(read_mos(netlist_text, "leeward_selfbias"), "kick", "vbp",
                          "selfbias start-up")
    bank = one_device(read_mos(netlist_text, "leeward_bank"), "st", "vcp", "bank start-up")
    return {"start_selfbias": vector(TOP + "xselfbias.", selfbias, "id"),
            "start_bank": vector(TOP + "xbank.", bank, "id")}


def subcircuit_ports(text, cell):
    """Port names of one subcircuit."""
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            return [token for token in tokens[2:] if "=" not in token]
    raise ProbeError(f"no subcircuit {cell} in the netlist")


def instances(text, cell):
    """Subcircuit instances of one subcircuit, as (name, nodes, subcircuit)."""
    return [(name, plain[:-1], plain[-1]) for name, plain in subcircuit_instances(text, cell)
            if plain and not MOS_MODEL.match(plain[-1])]


def steering_caps(devices, pin, side, path, label):
    """Gate-voltage vectors of the pass and dump switches of one output.

    Each switch gate carries an NMOS ramp capacitor with its other plate on vss,
    so the capacitor's VGS is the gate ramp itself.
    """
    rail = "vss"
    far = "vss" if side == "src" else "vdd"
    passes = [device for device in devices if pin in device.ends()]
    if not passes:
        raise ProbeError(f"{label}: no pass switch on {pin}")
    inner = {end for device in passes for end in device.ends()} - {pin}
    gates = {device.gate for device in passes}
    if len(inner) != 1 or len(gates) != 1:
        raise ProbeError(f"{label}: the pass switch of {pin} is not one device")
    inner = inner.pop()
    dumps = [device for device in devices if inner in device.ends() and far in device.ends()]
    if not dumps or len({device.gate for device in dumps}) != 1:
        raise ProbeError(f"{label}: expected one dump switch on {inner}")

    vectors = []
    for gate in (gates.pop(), dumps[0].gate):
        caps = [device for device in devices
                if device.gate == gate and device.drain == rail and device.source == rail]
        if not caps:
            raise ProbeError(f"{label}: no ramp capacitor on the gate {gate}")
        vectors.append(vector(path, caps[0], "vgs"))
    return vectors


def ramp_vectors(netlist_text):
    """Pass and dump gate ramps of src0 and snk0, flat or inside steering cells."""
    bank = read_mos(netlist_text, "leeward_bank")
    found = {}
    for pin in ("src0", "snk0"):
        if any(pin in device.ends() for device in bank):
            found[pin] = steering_caps(bank, pin, pin[:3], TOP + "xbank.", f"{pin} steering")
            continue

        # schematic: the switches sit in a steering cell
        cells = [(name, nodes, cell) for name, nodes, cell in instances(netlist_text, "leeward_bank")
                 if pin in nodes]
        if len(cells) != 1:
            raise ProbeError(f"{pin} steering: expected one cell on {pin}, found {len(cells)}")
        name, nodes, cell = cells[0]
        ports = subcircuit_ports(netlist_text, cell)
        if len(ports) != len(nodes):
            raise ProbeError(f"{pin} steering: {name} has {len(nodes)} nodes for {len(ports)} ports")
        port = ports[nodes.index(pin)]
        found[pin] = steering_caps(read_mos(netlist_text, cell), port, pin[:3],
                                   f"{TOP}xbank.{name.lower()}.", f"{pin} steering")
    return {"src_pass": found["src0"][0], "src_dump": found["src0"][1],
            "snk_pass": found["snk0"][0], "snk_dump": found["snk0"][1]}


def fill(text, netlist):
    """Replace each '* probes: KIND' line of a deck with its generated lines."""
    netlist_text = Path(netlist).read_text(errors="replace")
    currents = {}
    ramps = {}
    out = []
    for line in text.splitlines():
        match = MARKER.match(line)
        if not match:
            out.append(line)
            continue
        kind = match.group(1)
        if kind == "margins":
            out += margin_lines(read_mos(netlist_text, "leeward_bank"), TOP + "xbank.")
        elif kind in ("ramp_save", "ramp_read"):
            ramps = ramps or ramp_vectors(netlist_text)
            if kind == "ramp_save":
                out.append("save " + " ".join(ramps.values()))
            else:
                out += [f"let {name} = {probe}" for name, probe in ramps.items()]
        elif kind in ("start_save", "start_read"):
            currents = currents or start_currents(netlist_text)
            if kind == "start_save":
                out.append("save " + " ".join(currents.values()))
            else:
                out += [f"let {name} = {probe}" for name, probe in currents.items()]
        else:
            raise ProbeError(f"unknown probe kind {kind!r}")
    return "\n".join(out) + "\n"
