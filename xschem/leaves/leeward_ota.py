"""Loop amplifier"""

from leafdef import Cap, Leaf, Mos, Res

# vbp unit of leeward_selfbias, 2.5 uA
BIAS_UNIT = dict(model="pfet_01v8_lvt", w=4.0, l=2.0)

devices = []

# tail, 2 units
for index in range(2):
    devices.append(Mos(f"MT{index}", d="tail", g="vbp", s="vdd", b="vdd",
                       why="tail, 2 bias units, 5 uA" if index == 0 else "", **BIAS_UNIT))

# input pair and mirror load
devices += [
    Mos("M1", "pfet_01v8_lvt", "d1", "inn", "tail", "tail", 8.0, 1.0, nf=2,
        why="input, well on source, gm/I near 18"),
    Mos("M2", "pfet_01v8_lvt", "x", "inp", "tail", "tail", 8.0, 1.0, nf=2, why="input"),
    Mos("M3", "nfet_01v8", "d1", "d1", "vss", "vss", 2.0, 1.0, why="mirror diode"),
    Mos("M4", "nfet_01v8", "x", "d1", "vss", "vss", 2.0, 1.0, why="mirror"),
]

# second stage, 30 uA
devices.append(Mos("M5", "nfet_01v8", "out", "x", "vss", "vss", 24.0, 1.0, nf=4,
                   why="12 x M4 density, gm2 for the gp pole"))
for index in range(12):
    devices.append(Mos(f"ML{index}", d="out", g="vbp", s="vdd", b="vdd",
                       why="load, 12 bias units, 30 uA" if index == 0 else "", **BIAS_UNIT))

# Miller compensation
devices += [
    Cap("CC", "out", "z", 70.0, 70.0, why="sets GBW near 500 kHz"),
    Res("RZ", "z", "x", "vss", 1.41, 14.0, why="nulling, about 3.5k"),
]

# power-down
devices.append(Mos("MPD", "nfet_01v8", "x", "pd", "vss", "vss", 1.0, 0.15,
                   why="holds the second stage off"))

LEAF = Leaf("leeward_ota", ["vdd", "vss", "pd", "inp", "inn", "vbp", "out"], devices)
