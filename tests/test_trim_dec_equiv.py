import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import trim_dec_equiv as equiv  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "trim_dec")
NETLIST = os.path.join(ROOT, "netlist", "alfbiasref_trim_dec.spice")
RTL = os.path.join(ROOT, "rtl", "alfbiasref_trim_dec.sv")


def text(path):
    with open(path) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def kit():
    return text(equiv.KIT_SPICE), text(equiv.KIT_VERILOG)


def read_case(name, kit):
    return equiv.read_design(text(os.path.join(CASES, name)), *kit)


# reader

def test_known_netlist(kit):
    design = read_case("known.spice", kit)
    assert design.name == "small"
    assert design.ports == ["a0", "a1", "y0", "y1", "z"]
    assert design.directions == {"a0": "input", "a1": "input", "y0": "output", "y1": "output", "z": "output"}
    assert design.wires == ["mid"]
    assert [(instance.name, instance.cell, instance.pins) for instance in design.instances] == [
        ("xor", "sky130_fd_sc_hd__or2_2", {"A": "a0", "B": "a1", "X": "y0"}),
        ("xbuf", "sky130_fd_sc_hd__buf_4", {"A": "a1", "X": "mid"}),
        ("xand", "sky130_fd_sc_hd__and2_2", {"A": "mid", "B": "vdd", "X": "y1"}),
        ("xlast", "sky130_fd_sc_hd__buf_2", {"A": "mid", "X": "z"}),
    ]


def test_known_netlist_verilog(kit):
    verilog = equiv.write_verilog(read_case("known.spice", kit), "known.spice")
    assert "input [1:0] a;" in verilog
    assert "output [1:0] y;" in verilog
    assert "output z;" in verilog
    assert "sky130_fd_sc_hd__and2_2 xand (.A(mid), .B(1'b1), .X(y[1]));" in verilog


def test_pin_order_comes_from_the_kit(kit):
    kit_spice = ".subckt sky130_fd_sc_hd__buf_2 X VPWR VPB VNB VGND A\n.ends\n"
    netlist = ".subckt top vdd vss a y\nxbuf y vdd vdd vss vss a sky130_fd_sc_hd__buf_2\n.ends\n"
    design = equiv.read_design(netlist, kit_spice, kit[1])
    assert design.instances[0].pins == {"X": "y", "A": "a"}
    assert design.directions == {"a": "input", "y": "output"}


@pytest.mark.parametrize("name, message", [
    ("swapped_power.spice", "not a ground net"),
    ("swapped_pins.spice", "driven by"),
    ("unknown_line.spice", "not understood"),
    ("unknown_part.spice", "neither a logic cell"),
    ("other_rail.spice", "not a power net"),
])
def test_bad_netlist_fails(kit, name, message):
    with pytest.raises(equiv.NetlistError, match=message):
        read_case(name, kit)


def test_missing_kit_cell_fails(kit):
    netlist = ".subckt top vdd vss a y\nxbuf a vss vss vdd vdd y sky130_fd_sc_hd__buf_99\n.ends\n"
    with pytest.raises(equiv.NetlistError, match="no subckt"):
        equiv.read_design(netlist, *kit)


def test_unterminated_subckt_fails(kit):
    with pytest.raises(equiv.NetlistError, match="no complete subckt"):
        equiv.read_design(text(os.path.join(CASES, "known.spice")).replace(".ends", ""), *kit)


# proof

ROUTED = os.path.join(CASES, "routed.v")


def test_decoder_is_equivalent(tmp_path):
    assert equiv.main(["equiv", NETLIST, RTL, str(tmp_path), ROUTED]) == 0
    assert "SUCCESS" in text(tmp_path / "equiv_routed.log")


@pytest.mark.parametrize("name", ["swapped_magb.spice", "swapped_key_gates.spice", "wrong_pdxb.spice"])
def test_wrong_copy_is_caught(tmp_path, name):
    assert equiv.main(["equiv", os.path.join(CASES, name), RTL, str(tmp_path), ROUTED]) == 1
    assert "proof did fail" in text(tmp_path / "equiv.log")


def test_missing_routed_netlist_fails(tmp_path, capsys):
    assert equiv.main(["equiv", NETLIST, RTL, str(tmp_path), str(tmp_path / "6_final.v")]) == 1
    assert "no routed netlist" in capsys.readouterr().err


def test_routed_netlist_is_the_default(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(equiv, "ROUTED", str(tmp_path / "absent" / "6_final.v"))
    assert equiv.main(["equiv", NETLIST, RTL, str(tmp_path)]) == 1
    assert "absent" in capsys.readouterr().err


def test_wrong_routed_netlist_is_caught(tmp_path):
    routed = text(ROUTED)
    swapped = routed.replace("sky130_fd_sc_hd__inv_", "sky130_fd_sc_hd__clkbuf_", 1)
    assert swapped != routed
    (tmp_path / "routed.v").write_text(swapped)
    assert equiv.main(["equiv", NETLIST, RTL, str(tmp_path), str(tmp_path / "routed.v")]) == 1
    assert "proof did fail" in text(tmp_path / "equiv_routed.log")
