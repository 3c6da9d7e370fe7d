"""Area estimate tests."""

import pytest

from leeward.area import AreaError, estimate, footprint, netlist_area


def test_footprints_of_each_kind():
    # two fingers of 4 um by 1 um: 4 * (2 + 3 * 0.5)
    assert footprint("sky130_fd_pr__pfet_01v8", {"w": "8", "l": "1", "nf": "2"}) == pytest.approx(14)
    # 1.41 um by 2.8 um body with heads and spacing: 1.81 * 7.2
    assert footprint("sky130_fd_pr__res_high_po", {"w": "1.41", "l": "2.8"}) == pytest.approx(13.032)
    assert footprint("sky130_fd_pr__cap_mim_m3_1", {"w": "70", "l": "70", "mf": "2"}) == 9800
    assert footprint("sky130_fd_pr__nfet_01v8", {"w": "1", "l": "1", "m": "3"}) == pytest.approx(6)


def test_netlist_joins_continuation_lines():
    text = """.subckt cell a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""
    devices, mim = netlist_area(text)
    assert devices == pytest.approx(4)
    assert mim == 100


@pytest.mark.parametrize("model, values", [
    ("sky130_fd_pr__nfet_01v8", {"l": "1"}),
    ("sky130_fd_pr__nfet_01v8", {"w": "x", "l": "1"}),
    ("sky130_fd_pr__nfet_01v8", {"w": "-1", "l": "1"}),
    ("sky130_fd_pr__diode_pw2nd_05v5", {"w": "1", "l": "1"}),
])
def test_unreadable_devices_fail(model, values):
    with pytest.raises(AreaError):
        footprint(model, values)


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(AreaError):
        estimate(tmp_path, 1000)
    (tmp_path / "leeward_rref.spice").write_text("XR1 a b c sky130_fd_pr__res_high_po W=1 L=1\n")
    with pytest.raises(AreaError):
        estimate(tmp_path, 1000)
    with pytest.raises(AreaError):
        netlist_area("* nothing here\n")
