"""Leaf device tables"""

from dataclasses import dataclass, field


@dataclass
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int = 1
    why: str = ""

    # junction geometry, as the kit's xschem symbols compute it
    def junctions(self):
        finger = self.w / self.nf
        drains = (self.nf + 1) // 2
        sources = (self.nf + 2) // 2
        return {
            "ad": drains * finger * 0.29,
            "as": sources * finger * 0.29,
            "pd": 2 * drains * (finger + 0.29),
            "ps": 2 * sources * (finger + 0.29),
        }

    def spice(self):
        j = self.junctions()
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} sky130_fd_pr__{self.model}"
                f" L={fmt(self.l)} W={fmt(self.w)} nf={self.nf}"
                f" ad={fmt(j['ad'])} as={fmt(j['as'])} pd={fmt(j['pd'])} ps={fmt(j['ps'])}"
                f" nrd={fmt(0.29 / self.w)} nrs={fmt(0.29 / self.w)} sa=0 sb=0 sd=0 mult=1 m=1")


@dataclass
class Res:
    name: str
    p: str
    m: str
    b: str
    w: float
    l: float
    why: str = ""

    def spice(self):
        return (f"X{self.name} {self.p} {self.m} {self.b} sky130_fd_pr__res_high_po"
                f" W={fmt(self.w)} L={fmt(self.l)} mult=1 m=1")


@dataclass
class Cap:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    why: str = ""

    def spice(self):
        return (f"X{self.name} {self.top} {self.bottom} sky130_fd_pr__cap_mim_m3_1"
                f" W={fmt(self.w)} L={fmt(self.l)} MF=1 m=1")


@dataclass
class Leaf:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            lines.append(device.spice())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def fmt(value):
    return f"{value:.6g}"
