"""Area estimate from device footprints."""

import argparse
import re
import sys
from pathlib import Path

from leeward.spice import PROJECT_ROOT, SimulationError, parse_number

DRAWN = "leeward_bank"

# Contacted source or drain strip beside each finger, and the contact head
# and spacing at each end of a poly resistor, in um
DIFFUSION = 0.5
RESISTOR_END = 2.2
RESISTOR_SPACING = 0.4

DEVICE = re.compile(r"^X\S+\s.*?\b(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


class AreaError(Exception):
    """A netlist could not be read for its devices."""


def footprint(model, values):
    """Drawn footprint of one device in um2, without wells, rings or wiring."""
    try:
        width = parse_number(values["w"])
        length = parse_number(values["l"])
        count = parse_number(values.get("mult", "1")) * parse_number(values.get("m", "1"))
        fingers = parse_number(values.get("nf", "1"))
    except (KeyError, SimulationError) as error:
        raise AreaError(f"{model}: no readable W and L ({error})") from None
    if min(width, length, count, fingers) <= 0:
        raise AreaError(f"{model}: W, L, nf and m must be positive")

    if "fet" in model:
        finger = width / fingers
        return count * finger * (fingers * length + (fingers + 1) * DIFFUSION)
    if "res_" in model:
        return count * (width + RESISTOR_SPACING) * (length + 2 * RESISTOR_END)
    if "cap_mim" in model:
        return count * parse_number(values.get("mf", "1")) * width * length
    raise AreaError(f"no footprint rule for {model}")


def netlist_area(text):
    """Sum of device footprints, and that of MIM capacitors alone, in um2."""
    devices = 0.0
    mim = 0.0
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = 0
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            continue
        model = match.group(1).lower()
        values = {key.lower(): value for key, value in ASSIGNMENT.findall(match.group(2))}
        area = footprint(model, values)
        found += 1
        if "cap_mim" in model:
            mim += area
        else:
            devices += area
    if found == 0:
        raise AreaError("no kit devices in the netlist")
    return devices, mim


def estimate(build, drawn_area):
    """Footprints of every leaf, the drawn bank's factor, and the estimate of the rest."""
    build = Path(build)
    leaves = sorted(build.glob("leeward_*.spice"))
    if not leaves:
        raise AreaError(f"no leaf netlists in {build}")
    footprints = {path.stem: netlist_area(path.read_text()) for path in leaves}
    if DRAWN not in footprints:
        raise AreaError(f"no {DRAWN} netlist in {build}")
    factor = drawn_area / footprints[DRAWN][0]
    rest = {name: devices * factor for name, (devices, _) in footprints.items() if name != DRAWN}
    mim = sum(capacitor for name, (_, capacitor) in footprints.items() if name != DRAWN)
    return footprints, factor, rest, mim


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leeward.area",
                                     description="Estimate the area of the undrawn blocks.")
    parser.add_argument("--drawn-area", type=float, required=True,
                        help="area of the drawn bank in um2, from its layout")
    parser.add_argument("--build", default=str(PROJECT_ROOT / "build"))
    args = parser.parse_args(argv)

    try:
        footprints, factor, rest, mim = estimate(args.build, args.drawn_area)
    except (AreaError, OSError) as error:
        print(f"leeward.area: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"{DRAWN}: device footprints {footprints[DRAWN][0]:.0f} um2, drawn "
          f"{args.drawn_area:.0f} um2, factor {factor:.2f}")
    for name, area in rest.items():
        print(f"{name}: device footprints {footprints[name][0]:.0f} um2, estimate {area:.0f} um2")
    total = sum(rest.values())
    print(f"undrawn blocks: estimate {total:.0f} um2, plus {mim:.0f} um2 of MIM capacitor "
          f"that can sit over them")
    print(f"whole block: estimate {total + args.drawn_area:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
