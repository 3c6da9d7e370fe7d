"""Device probe tests"""

import pytest

from leeward.probes import ProbeError, fill, margin_lines, read_mos, start_currents

BANK_PORTS = "vdd vss pd vbn gp rtop src0 src1 src2 src3 snk0 snk1 snk2 snk3"


def bank_netlist(extracted=False):
    lines = [f".subckt leeward_bank {BANK_PORTS}"]

    # schematic names, or numbered fingers with drain and source swapped
    number = 0
    for index in range(6):
        out = ["rtop", "src0", "src1", "src2", "src3", "vgn"][index]
        if extracted:
            for _ in range(2):
                lines.append(f"X{number} vdd gp p{index} vdd sky130_fd_pr__pfet_01v8 w=10 l=4")
                lines.append(f"X{number + 1} {out} vcp p{index} vdd sky130_fd_pr__pfet_01v8_lvt"
                             " w=10 l=1")
                number += 2
        else:
            lines.append(f"XMP{index} p{index} gp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80 nf=8")
            lines.append(f"XMPC{index} {out} vcp p{index} vdd sky130_fd_pr__pfet_01v8_lvt L=1\n+ W=80")
    for index in range(5):
        out = ["vgn", "snk0", "snk1", "snk2", "snk3"][index]
        lines.append(f"XMN{index} n{index} vgn vss vss sky130_fd_pr__nfet_01v8 L=7 W=30 nf=4")
        lines.append(f"XMNC{index} {out} vcn n{index} vss sky130_fd_pr__nfet_01v8 L=0.5 W=20")
    lines += ["XMSU vcp st vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42",
              "XRF0 gp rf1 vss sky130_fd_pr__res_high_po W=0.35 L=25",
              "Cw0 gp gpf 5e-15", ".ends leeward_bank",
              ".subckt leeward_selfbias vdd vss pd vbp vbn",
              "* start-up",
              "XMNSTART vbp kick vss vss sky130_fd_pr__nfet_01v8_lvt L=16 W=0.42",
              ".ends leeward_selfbias"]
    return "\n".join(lines) + "\n"


def test_read_mos_skips_other_devices():
    devices = read_mos(bank_netlist(), "leeward_bank")
    assert len(devices) == 23
    assert {device.name for device in devices} >= {"XMP0", "XMPC5", "XMNC4", "XMSU"}
    cascode = next(device for device in devices if device.name == "XMPC0")
    assert (cascode.drain, cascode.gate, cascode.source) == ("rtop", "vcp", "p0")


def test_read_mos_missing_cell():
    with pytest.raises(ProbeError, match="no subcircuit"):
        read_mos(bank_netlist(), "leeward_ota")


@pytest.mark.parametrize("extracted", [False, True])
def test_margins_cover_every_unit(extracted):
    lines = margin_lines(read_mos(bank_netlist(extracted), "leeward_bank"), "xdut.xbank.")
    names = lines[-1].split()[2:]
    units = {name.split("_f")[0] for name in names}
    assert units == ({f"mp{index}" for index in range(6)} | {f"mpc{index}" for index in range(6)}
                     | {f"mn{index}" for index in range(5)} | {f"mnc{index}" for index in range(5)})
    assert len(names) == (34 if extracted else 22)
    probe = "@m.xdut.xbank.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat]" if extracted \
        else "@m.xdut.xbank.xmpc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
    assert any(probe in line for line in lines)


def test_margins_need_every_unit():
    text = bank_netlist().replace("XMN3 n3 vgn vss vss", "XMN3 nx vgn vss vss")
    text = text.replace("XMNC3 snk2 vcn n3", "XMNC3 snk2 vcn nx")
    with pytest.raises(ProbeError, match="n3"):
        margin_lines(read_mos(text, "leeward_bank"), "xdut.xbank.")


def test_start_currents_found_by_nets():
    currents = start_currents(bank_netlist())
    assert currents["start_bank"] == "@m.xdut.xbank.xmsu.msky130_fd_pr__nfet_01v8[id]"
    assert currents["start_selfbias"] == \
        "@m.xdut.xselfbias.xmnstart.msky130_fd_pr__nfet_01v8_lvt[id]"


def test_start_device_must_be_single():
    text = bank_netlist().replace("XRF0", "XMSU2 vcp st vss vss sky130_fd_pr__nfet_01v8 L=1 W=1\nXRF0")
    with pytest.raises(ProbeError, match="found 2"):
        start_currents(text)


def test_fill_replaces_markers(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(bank_netlist())
    deck = "* title\nop\n* probes: start_save\ntran 1n 1u\n* probes: start_read\n.end\n"
    text = fill(deck, netlist)
    assert "probes:" not in text
    assert "save @m.xdut.xselfbias.xmnstart" in text
    assert "let start_bank = @m.xdut.xbank.xmsu" in text


def test_fill_unknown_kind(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(bank_netlist())
    with pytest.raises(ProbeError, match="unknown"):
        fill("* probes: nothing\n", netlist)
