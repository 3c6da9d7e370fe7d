#!/usr/bin/env python3
"""Reference resistor string"""

from pathlib import Path

OUTPUT = Path(__file__).absolute().parent / "leeward_rref.sch"

UNIT = "model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X"
SWITCH = ("model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 "
          "nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X")
FIXED_UNITS = 52
COLUMN_UNITS = 13
PITCH_X = 240
PITCH_Y = 80
TOP = 0
SHORTEST = 200


class Sheet:
    def __init__(self, unit=UNIT):
        self.unit = unit
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}",
                      "E {}"]
        self.labels = 0

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    # The symbol is turned and mirrored so that its first netlist node is on top.
    def column(self, prefix, first, count, x, top_net, bottom_net):
        for index in range(count):
            y = TOP + 50 + index * PITCH_Y
            self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 2 1 "
                              f"{{name={prefix}{first + index} {self.unit}}}")
            self.wire(x, y + 30, x, y + 50)
            self.wire(x - 20, y, x - 20, y + PITCH_Y)
        end = TOP + 50 + count * PITCH_Y - 30
        self.wire(x, TOP, x, TOP + 20)
        self.label(x, TOP, top_net)
        self.label(x - 20, end + 30, "vss")

        # Short segments get a longer tail, so that the switch fits beside them.
        bottom = max(end, TOP + SHORTEST)
        if bottom > end:
            self.wire(x, end, x, bottom)
        self.label(x, bottom, bottom_net)
        return bottom


def main():
    sheet = Sheet()
    sheet.text(0, -200, "Typed out by xschem/rref_string.py. Edit the script, not this file.", 0.4)

    # ports
    ports = [("iopin", "rtop"), ("iopin", "vss")] + [("ipin", f"trim{bit}") for bit in range(5)]
    for index, (kind, net) in enumerate(ports):
        sheet.lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    # R_fixed, four columns of 13
    sheet.text(-20, -100, "R_fixed, 52 units, heads counted", 0.35)
    nodes = ["rtop"] + [f"f{index}" for index in range(COLUMN_UNITS, FIXED_UNITS, COLUMN_UNITS)] + ["s5"]
    for column in range(FIXED_UNITS // COLUMN_UNITS):
        sheet.column("RF", column * COLUMN_UNITS, COLUMN_UNITS, column * PITCH_X,
                     nodes[column], nodes[column + 1])

    # binary segments with their bypass switches, bit 4 first
    sheet.text(4 * PITCH_X - 20, -100, "trim ladder, one unit geometry for every bit", 0.35)
    for position, bit in enumerate(range(4, -1, -1)):
        x = (4 + 2 * position) * PITCH_X
        top_net = f"s{bit + 1}"
        bottom_net = f"s{bit}" if bit else "vss"
        bottom = sheet.column(f"RS{bit}_", 0, 2 ** bit, x, top_net, bottom_net)
        sheet.text(x + 30, -60, f"bit {bit}, {2 ** bit} units")

        # switch beside its segment
        switch_x = x + 220
        switch_y = TOP + 100
        sheet.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {switch_x} {switch_y} 0 0 "
                           f"{{name=MS{bit} {SWITCH}}}")
        sheet.wire(x, TOP + 20, switch_x + 20, TOP + 20)
        sheet.wire(switch_x + 20, TOP + 20, switch_x + 20, switch_y - 30)
        sheet.wire(switch_x + 20, switch_y + 30, switch_x + 20, bottom)
        sheet.wire(switch_x + 20, bottom, x, bottom)
        sheet.wire(switch_x - 20, switch_y, switch_x - 60, switch_y)
        sheet.label(switch_x - 60, switch_y, f"trim{bit}")
        sheet.wire(switch_x + 20, switch_y, switch_x + 60, switch_y)
        sheet.label(switch_x + 60, switch_y, "vss", 1)
        if bit == 4:
            sheet.text(switch_x + 30, switch_y + 40, "bypass, Ron under 10%\nof a unit at ss_cold")

    OUTPUT.write_text("\n".join(sheet.lines) + "\n")
    print(f"wrote {OUTPUT.name}")


if __name__ == "__main__":
    main()
