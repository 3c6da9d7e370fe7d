#!/usr/bin/env python3
"""Reference divider string"""

from pathlib import Path

from rref_string import PITCH_X, TOP, Sheet

OUTPUT = Path(__file__).absolute().parent / "leeward_divider.sch"

SHORT = "model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X"
LONG = "model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X"
UPPER_UNITS = 156
LOWER_UNITS = 8
COLUMN_UNITS = 13


def main():
    sheet = Sheet(SHORT)
    sheet.text(0, -200, "Typed out by xschem/divider_string.py. Edit the script, not this file.", 0.4)

    # ports
    ports = [("iopin", "vref"), ("iopin", "vss"), ("iopin", "vhalf")]
    for index, (kind, net) in enumerate(ports):
        sheet.lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    # upper leg, twelve columns of 13 short units
    sheet.text(-20, -130, "upper leg, 156 short units (766 Ohm each at 27 C)", 0.35)
    sheet.text(-20, -100, "half of each is contact head, which the combined models give no\n"
                          "temperature coefficient, so vhalf rises about 0.013 %/K against the ladder", 0.25)
    columns = UPPER_UNITS // COLUMN_UNITS
    nodes = ["vref"] + [f"t{index}" for index in range(COLUMN_UNITS, UPPER_UNITS, COLUMN_UNITS)]
    nodes.append("vhalf")
    for column in range(columns):
        sheet.column("RT", column * COLUMN_UNITS, COLUMN_UNITS, column * PITCH_X,
                     nodes[column], nodes[column + 1])

    # lower leg, long units, equal to the upper leg at 27 C
    x = (columns + 1) * PITCH_X
    sheet.unit = LONG
    sheet.text(x - 20, -130, "lower leg, 8 long units", 0.35)
    sheet.text(x - 20, -100, "L set so that both legs are\n119.5 kOhm at 27 C", 0.25)
    sheet.column("RB", 0, LOWER_UNITS, x, "vhalf", "vss")

    OUTPUT.write_text("\n".join(sheet.lines) + "\n")
    print(f"wrote {OUTPUT.name}")


if __name__ == "__main__":
    main()
