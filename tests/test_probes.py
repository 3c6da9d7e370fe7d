"""Device probe tests"""

import pytest

from leeward.probes import ProbeError, fill, margin_lines, ramp_vectors, read_mos, start_currents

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
    lines = margin_lines(read_mos(bank_netlist(extracted), "leeward_bank"), "xdut.xcore.xbank.")
    names = lines[-1].split()[2:]
    units = {name.split("_f")[0] for name in names}
    assert units == ({f"mp{index}" for index in range(6)} | {f"mpc{index}" for index in range(6)}
                     | {f"mn{index}" for index in range(5)} | {f"mnc{index}" for index in range(5)})
    assert len(names) == (34 if extracted else 22)
    probe = "@m.xdut.xcore.xbank.x1.msky130_fd_pr__pfet_01v8_lvt[vdsat]" if extracted \
        else "@m.xdut.xcore.xbank.xmpc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
    assert any(probe in line for line in lines)


def test_margins_need_every_unit():
    text = bank_netlist().replace("XMN3 n3 vgn vss vss", "XMN3 nx vgn vss vss")
    text = text.replace("XMNC3 snk2 vcn n3", "XMNC3 snk2 vcn nx")
    with pytest.raises(ProbeError, match="n3"):
        margin_lines(read_mos(text, "leeward_bank"), "xdut.xcore.xbank.")


def test_start_currents_found_by_nets():
    currents = start_currents(bank_netlist())
    assert currents["start_bank"] == "@m.xdut.xcore.xbank.xmsu.msky130_fd_pr__nfet_01v8[id]"
    assert currents["start_selfbias"] == \
        "@m.xdut.xcore.xselfbias.xmnstart.msky130_fd_pr__nfet_01v8_lvt[id]"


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
    assert "save @m.xdut.xcore.xselfbias.xmnstart" in text
    assert "let start_bank = @m.xdut.xcore.xbank.xmsu" in text


def test_fill_unknown_kind(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(bank_netlist())
    with pytest.raises(ProbeError, match="unknown"):
        fill("* probes: nothing\n", netlist)


def steering_netlist(flat):
    lines = [f".subckt leeward_bank {BANK_PORTS} en_src0 en_snk0",
             "XMPC1 dsrc0 vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80",
             "XMNC1 dsnk0 vcn n1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=20"]
    cells = {
        "leeward_steer_src": ["XMCP vss gpass vss vss sky130_fd_pr__nfet_01v8 L=8 W=6",
                              "XMCD vss gdump vss vss sky130_fd_pr__nfet_01v8 L=10 W=6",
                              "XMPPASS out gpass drain vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16",
                              "XMPDUMP vss gdump drain vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4"],
        "leeward_steer_snk": ["XMCP vss gpass vss vss sky130_fd_pr__nfet_01v8 L=10 W=6",
                              "XMCD vss gdump vss vss sky130_fd_pr__nfet_01v8 L=10 W=6",
                              "XMNPASS out gpass drain vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
                              "XMNDUMP vdd gdump drain vss sky130_fd_pr__nfet_01v8 L=1 W=1"],
    }
    if flat:
        # extracted: numbered devices, the pass switch in two fingers
        lines += ["X10 vss a_1# vss vss sky130_fd_pr__nfet_01v8 w=6 l=8",
                  "X11 src0 a_1# dsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2",
                  "X12 dsrc0 a_1# src0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2",
                  "X13 vss a_2# dsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5",
                  "X14 vss a_2# vss vss sky130_fd_pr__nfet_01v8 w=6 l=10",
                  "X20 vss a_3# vss vss sky130_fd_pr__nfet_01v8 w=6 l=10",
                  "X21 snk0 a_3# dsnk0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5",
                  "X22 vdd a_4# dsnk0 vss sky130_fd_pr__nfet_01v8 w=1 l=1",
                  "X23 vss a_4# vss vss sky130_fd_pr__nfet_01v8 w=6 l=10",
                  ".ends leeward_bank"]
    else:
        lines += ["XSS0 vdd vss en_src0 dsrc0 src0 leeward_steer_src",
                  "XSK0 vdd vss en_snk0 dsnk0 snk0 leeward_steer_snk", ".ends"]
        for cell, devices in cells.items():
            lines += [f".subckt {cell} vdd vss en drain out"] + devices + [".ends"]
    return "\n".join(lines) + "\n"


def test_ramp_vectors_inside_steering_cells():
    ramps = ramp_vectors(steering_netlist(flat=False))
    assert ramps["src_pass"] == "@m.xdut.xcore.xbank.xss0.xmcp.msky130_fd_pr__nfet_01v8[vgs]"
    assert ramps["src_dump"] == "@m.xdut.xcore.xbank.xss0.xmcd.msky130_fd_pr__nfet_01v8[vgs]"
    assert ramps["snk_pass"] == "@m.xdut.xcore.xbank.xsk0.xmcp.msky130_fd_pr__nfet_01v8[vgs]"
    assert ramps["snk_dump"] == "@m.xdut.xcore.xbank.xsk0.xmcd.msky130_fd_pr__nfet_01v8[vgs]"


def test_ramp_vectors_on_extracted_bank():
    ramps = ramp_vectors(steering_netlist(flat=True))
    assert ramps == {"src_pass": "@m.xdut.xcore.xbank.x10.msky130_fd_pr__nfet_01v8[vgs]",
                     "src_dump": "@m.xdut.xcore.xbank.x14.msky130_fd_pr__nfet_01v8[vgs]",
                     "snk_pass": "@m.xdut.xcore.xbank.x20.msky130_fd_pr__nfet_01v8[vgs]",
                     "snk_dump": "@m.xdut.xcore.xbank.x23.msky130_fd_pr__nfet_01v8[vgs]"}


def test_ramp_vectors_need_a_ramp_capacitor():
    text = steering_netlist(flat=True).replace("X14 vss a_2# vss vss", "X14 ny a_2# vss vss")
    with pytest.raises(ProbeError, match="ramp capacitor"):
        ramp_vectors(text)


def test_ramp_vectors_need_a_dump_switch():
    text = steering_netlist(flat=True).replace("X22 vdd a_4# dsnk0", "X22 vdd a_4# nz")
    with pytest.raises(ProbeError, match="dump switch"):
        ramp_vectors(text)
