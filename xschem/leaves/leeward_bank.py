"""Output mirror bank"""

from leafdef import Leaf, Mos

# mirror units and cascodes
P_UNIT = dict(model="pfet_01v8", w=80.0, l=4.0, nf=8)
P_CASCODE = dict(model="pfet_01v8_lvt", w=80.0, l=1.0, nf=8)
N_UNIT = dict(model="nfet_01v8", w=30.0, l=7.0, nf=3)
N_CASCODE = dict(model="nfet_01v8", w=20.0, l=0.5, nf=2)
P_QUARTER = dict(model="pfet_01v8", w=20.0, l=4.0, nf=2)
N_QUARTER = dict(model="nfet_01v8", w=7.5, l=7.0)

devices = []

# PMOS reference, outputs and NMOS feed
p_drains = ["rtop", "src0", "src1", "src2", "src3", "vgn"]
for index, drain in enumerate(p_drains):
    devices.append(Mos(f"MP{index}", d=f"p{index}", g="gp", s="vdd", b="vdd",
                       why="unit, 320 um2 for 0.3% sigma" if index == 0 else "", **P_UNIT))
    devices.append(Mos(f"MPC{index}", d=drain, g="vcp", s=f"p{index}", b="vdd",
                       why="LVT cascode, low VSG for headroom" if index == 0 else "", **P_CASCODE))

# NMOS reference and outputs
n_drains = ["vgn", "snk0", "snk1", "snk2", "snk3"]
for index, drain in enumerate(n_drains):
    devices.append(Mos(f"MN{index}", d=f"n{index}", g="vgn", s="vss", b="vss",
                       why="unit, 210 um2 for 0.3% sigma" if index == 0 else "", **N_UNIT))
    devices.append(Mos(f"MNC{index}", d=drain, g="vcn", s=f"n{index}", b="vss",
                       why="cascode" if index == 0 else "", **N_CASCODE))

# vcp generator, fed by a quarter NMOS copy
devices += [
    Mos("MPR", "pfet_01v8", "pr", "gp", "vdd", "vdd", 40.0, 4.0, nf=4,
        why="triode replica, 2x the width 2.5 uA needs"),
    Mos("MPCR", "pfet_01v8_lvt", "vcp", "vcp", "pr", "vdd", 0.8, 1.0,
        why="dense diode sets VSD(MP) near 0.3 V"),
    Mos("MNCB", "nfet_01v8", "vcp", "vcn", "nb", "vss", 5.0, 0.5, why="quarter cascode"),
    Mos("MNB", d="nb", g="vgn", s="vss", b="vss", why="quarter unit, 2.5 uA", **N_QUARTER),
]

# vcn generator, fed by a quarter PMOS copy
devices += [
    Mos("MPB", d="pb", g="gp", s="vdd", b="vdd", why="quarter unit, 2.5 uA", **P_QUARTER),
    Mos("MPCB", "pfet_01v8_lvt", "vcn", "vcp", "pb", "vdd", 10.0, 0.5, why="quarter cascode"),
    Mos("MNCR", "nfet_01v8", "vcn", "vcn", "nr", "vss", 0.5, 2.0,
        why="dense diode sets VDS(MN) near 0.25 V"),
    Mos("MNR", "nfet_01v8", "nr", "vgn", "vss", "vss", 15.0, 7.0, nf=2,
        why="triode replica, 2x the width 2.5 uA needs"),
]

# start-up, senses a replica current
devices += [
    Mos("MPS", "pfet_01v8", "ps", "gp", "vdd", "vdd", 4.0, 4.0, why="sense replica, 0.5 uA"),
    Mos("MPCS", "pfet_01v8_lvt", "sense", "vcp", "ps", "vdd", 2.0, 0.5, why="sense cascode"),
    Mos("MNS", "nfet_01v8", "sense", "sense", "vss", "vss", 1.0, 1.0, why="sense diode"),
    Mos("MPI", "pfet_01v8", "st", "gp", "vdd", "vdd", 0.42, 4.0,
        why="weak pull-up, gp copy near 0.1 uA"),
    Mos("MNI", "nfet_01v8", "st", "sense", "vss", "vss", 1.0, 0.5, why="strong pull-down"),
    Mos("MNP", "nfet_01v8", "st", "pd", "vss", "vss", 0.42, 0.15, why="start-up off in power-down"),
    Mos("MSU", "nfet_01v8", "vcp", "st", "vss", "vss", 0.42, 1.0,
        why="start-up, pulls vcp while no current"),
]

# power-down clamps
devices += [
    Mos("MIP", "pfet_01v8", "pdb", "pd", "vdd", "vdd", 1.0, 0.15, why="pd inverter"),
    Mos("MIN", "nfet_01v8", "pdb", "pd", "vss", "vss", 0.42, 0.15, why="pd inverter"),
    Mos("MKG", "pfet_01v8", "gp", "pdb", "vdd", "vdd", 1.0, 0.15, why="gp to vdd"),
    Mos("MKC", "pfet_01v8", "vcp", "pdb", "vdd", "vdd", 1.0, 0.15, why="vcp to vdd"),
    Mos("MKN", "nfet_01v8", "vgn", "pd", "vss", "vss", 0.42, 0.15, why="vgn to vss"),
    Mos("MKM", "nfet_01v8", "vcn", "pd", "vss", "vss", 0.42, 0.15, why="vcn to vss"),
]

# row-end dummies
devices += [
    Mos("MPD0", d="vdd", g="vdd", s="vdd", b="vdd", why="dummy", **P_UNIT),
    Mos("MPD1", d="vdd", g="vdd", s="vdd", b="vdd", why="dummy", **P_UNIT),
    Mos("MND0", d="vss", g="vss", s="vss", b="vss", why="dummy", **N_UNIT),
    Mos("MND1", d="vss", g="vss", s="vss", b="vss", why="dummy", **N_UNIT),
]

LEAF = Leaf("leeward_bank", ["vdd", "vss", "pd", "gp", "rtop",
                             "src0", "src1", "src2", "src3", "snk0", "snk1", "snk2", "snk3"], devices)
