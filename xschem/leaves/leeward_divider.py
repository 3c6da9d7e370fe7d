"""Reference divider"""

from leafdef import Leaf, Res

# one 30 kohm unit, four in each leg
UNIT = dict(w=1.41, l=128.0)

LEAF = Leaf("leeward_divider", ["vref", "vss", "vhalf"], [
    Res("RT1", "vref", "t1", "vss", why="upper leg, 4 x 30k", **UNIT),
    Res("RT2", "t1", "t2", "vss", why="upper leg", **UNIT),
    Res("RT3", "t2", "t3", "vss", why="upper leg", **UNIT),
    Res("RT4", "t3", "vhalf", "vss", why="upper leg", **UNIT),
    Res("RB1", "vhalf", "b1", "vss", why="lower leg, same unit for ratio", **UNIT),
    Res("RB2", "b1", "b2", "vss", why="lower leg", **UNIT),
    Res("RB3", "b2", "b3", "vss", why="lower leg", **UNIT),
    Res("RB4", "b3", "vss", "vss", why="lower leg", **UNIT),
])
