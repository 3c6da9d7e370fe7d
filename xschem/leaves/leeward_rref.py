"""Trimmed reference resistor"""

from leafdef import Leaf, Mos, Res

# one unit for every segment, so the binary ratios hold
UNIT = dict(w=1.41, l=2.8)
FIXED_UNITS = 52
SWITCH = dict(w=20.0, l=0.15, nf=4)

devices = []

# R_fixed, rtop down to the top of the ladder
nodes = ["rtop"] + [f"f{index}" for index in range(1, FIXED_UNITS)] + ["s5"]
for index in range(FIXED_UNITS):
    devices.append(Res(f"RF{index}", nodes[index], nodes[index + 1], "vss",
                       why="R_fixed unit" if index else "R_fixed, 52 units, heads counted", **UNIT))

# binary segments, bit k between s(k+1) and s(k), s0 = vss
for bit in range(4, -1, -1):
    top = f"s{bit + 1}"
    bottom = f"s{bit}" if bit else "vss"
    count = 2 ** bit
    chain = [top] + [f"s{bit}_{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        devices.append(Res(f"RS{bit}_{index}", chain[index], chain[index + 1], "vss",
                           why=f"segment {bit}, {count} units" if index == 0 else "", **UNIT))
    devices.append(Mos(f"MS{bit}", "nfet_01v8", top, f"trim{bit}", bottom, "vss",
                       why="bypass, Ron < 10% of a unit at ss_cold" if bit == 4 else "bypass",
                       **SWITCH))

LEAF = Leaf("leeward_rref", ["rtop", "vss", "trim0", "trim1", "trim2", "trim3", "trim4"], devices)
