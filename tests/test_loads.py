"""Wire load tests."""

import pytest

from leeward import loads
from leeward.loads import LoadsError

EXTRACTION = """* NGSPICE file created from leeward_wiring.ext - technology: sky130A

.subckt leeward_wiring
C0 rtop vss 1.5f
C1 vss rtop 0.5f
C2 gp VSUBS 2f
C3 vdd src0 0.25f
C4 src0
+ vdd 0.75f
C5 vhalf vhalf 3f
.ends
"""


def test_pairs_are_summed_in_either_order():
    pairs = loads.read_capacitors(EXTRACTION)
    assert pairs[("vss", "rtop")] == pytest.approx(2e-15)
    assert pairs[("vdd", "src0")] == pytest.approx(1e-15)
    assert len(pairs) == 3


def test_substrate_is_vss():
    pairs = loads.read_capacitors(EXTRACTION)
    assert pairs[("vss", "gp")] == pytest.approx(2e-15)


def test_loads_file_defines_both_subcircuits():
    text = loads.loads_text(loads.read_capacitors(EXTRACTION))
    assert "cwire_vss_rtop vss rtop 2f" in text
    assert "cwire_vdd_src0 vdd src0 1f" in text
    assert "vhalf vhalf" not in text
    joined = text.replace("\n+", "")
    assert ".subckt leeward_loads " + loads.TOP_PORTS + " vhalf vbp vbn gp rtop\n" in joined
    assert ("xloads " + loads.TOP_PORTS + " xcore.vhalf xcore.vbp xcore.vbn xcore.gp xcore.rtop "
            "leeward_loads\n") in joined
    assert "xcore " + loads.TOP_PORTS + " leeward_bias\n" in joined
    assert max(len(line) for line in text.splitlines()) <= 90


@pytest.mark.parametrize("text, message", [
    ("C0 rtop a_10_20# 1f\n", "no net"),
    ("C0 rtop vss\n", "not a capacitor"),
    ("C0 rtop vss lots\n", "no readable value"),
    ("C0 rtop vss -1f\n", "negative"),
    ("* nothing here\n", "no capacitors"),
    ("", "no capacitors"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(LoadsError, match=message):
        loads.read_capacitors(text)


def test_missing_extraction_fails(tmp_path, capsys):
    assert loads.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "not found" in capsys.readouterr().err
