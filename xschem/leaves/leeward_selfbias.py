"""Self-biased current reference"""

from leafdef import Leaf, Mos, Res

LEAF = Leaf("leeward_selfbias", ["vdd", "vss", "pd", "vbp", "vbn"], [
    # Beta multiplier
    Mos("MP1", "pfet_01v8_lvt", "vbp", "vbp", "vdd", "vdd", 4, 2,
        why="diode, one vbp unit, 2.5 uA"),
    Mos("MP2", "pfet_01v8_lvt", "vbn", "vbp", "vdd", "vdd", 4, 2,
        why="mirror into MN1, one vbp unit"),
    Mos("MN1", "nfet_01v8", "vbn", "vbn", "vss", "vss", 2, 4,
        why="diode, one vbn unit, 2.5 uA"),
    Mos("MN2", "nfet_01v8", "vbp", "vbn", "res_top", "vss", 8, 4, nf=4,
        why="K = 4 source, four vbn-unit fingers"),
    Res("R1", "res_top", "vss", "vss", 0.69, 77,
        why="37 kohm, sets 2.5 uA at tt"),

    # Start-up
    Mos("MNSTART", "nfet_01v8_lvt", "vbp", "kick", "vss", "vss", 0.42, 16,
        why="start-up, off once vbn rises, long L limits the kick"),
    Mos("MPEN", "pfet_01v8_lvt", "sense_top", "pd", "vdd", "vdd", 0.42, 1,
        why="sense inverter enable, off with pd"),
    Mos("MPSENSE", "pfet_01v8", "kick", "vbn", "sense_top", "vdd", 0.42, 10,
        why="sense pull-up, regular Vt and long L for low static current"),
    Mos("MNSENSE", "nfet_01v8", "kick", "vbn", "vss", "vss", 2, 4,
        why="sense pull-down, vbn unit copy"),
    Mos("MNCLAMP", "nfet_01v8_lvt", "kick", "pd", "vss", "vss", 0.42, 0.5,
        why="holds the start-up off with pd"),

    # Power-down
    Mos("MPINV", "pfet_01v8_lvt", "pd_b", "pd", "vdd", "vdd", 0.42, 1,
        why="pd inverter, L = 1 for low leakage"),
    Mos("MNINV", "nfet_01v8_lvt", "pd_b", "pd", "vss", "vss", 0.42, 0.5,
        why="pd inverter"),
    Mos("MPOFF", "pfet_01v8_lvt", "vbp", "pd_b", "vdd", "vdd", 0.42, 1,
        why="pulls vbp to vdd with pd, L = 1 for low leakage"),
    Mos("MNOFF", "nfet_01v8_lvt", "vbn", "pd", "vss", "vss", 0.42, 0.5,
        why="pulls vbn to vss with pd"),
])
