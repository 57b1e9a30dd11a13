import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import own_extraction as own  # noqa: E402

SCHEMATIC = """** sch_path: cell.sch
**.subckt leg A B G VSS VBAT
XM1 A G1 N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9.6 nf=2 ad=1 as=1 pd=1 ps=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRG1 G1 G VSS sky130_fd_pr__res_high_po W=0.35 L=54.4 mult=1 m=1
XRDN1 VBAT DN1 VSS sky130_fd_pr__res_high_po W=0.35 L=217.7 mult=1 m=1
XRDN2 VBAT DN2 VSS sky130_fd_pr__res_high_po W=0.35 L=217.7 mult=1 m=1
XD1 VSS B sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=18
**.ends
.end
"""
TOP = """.subckt core ANT TX VG VSS VBAT
xleg ANT TX VG VSS VBAT leg
.ends
"""

EXTRACTED = """* core, extracted by Magic
.subckt core ANT TX VG VSS VBAT
X0 ANT xleg_g1 xleg_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.1 as=0.9 ps=5.2 w=4.8 l=0.15
X1 xleg_n1 xleg_g1 ANT VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.0 as=0.6 ps=4.9 w=4.8 l=0.15
X2 xleg_g1 VG VSS sky130_fd_pr__res_high_po_0p35 l=54.39
X3 well_1_dw VBAT VSS sky130_fd_pr__res_high_po_0p35 l=217.7
X4 well_2_dw VBAT VSS sky130_fd_pr__res_high_po_0p35 l=217.7
X5 VSS TX sky130_fd_pr__diode_pw2nd_05v5 area=2e+13 perim=1.8e+07
Cw0 ANT VSS 12f
Cw1 well_1_dw xleg_g1 5e-15
Cw2 well_2_dw ANT 7e-15
Cw3 well_1_dw VSS 40e-15
.ends core
"""


def library():
    found = own.subcircuits(SCHEMATIC)
    found.update(own.subcircuits(TOP))
    return found


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith((".", "*"))}


def test_fingers_merge_with_their_drain_and_source():
    text, _, _ = own.build(EXTRACTED, library(), {}, top="core")
    device = lines_of(text)["xleg_xm1"]
    words = dict(word.split("=") for word in device.split() if "=" in word)
    assert device.split()[1:5] == ["ant", "xleg_g1", "xleg_n1", "vss"]
    assert float(words["w"]) == pytest.approx(9.6)
    assert words["nf"] == "2"
    # the second finger runs the other way: its as is on ANT
    assert float(words["ad"]) == pytest.approx(0.8 + 0.6)
    assert float(words["as"]) == pytest.approx(0.9 + 0.7)


def test_unnamed_wells_take_their_neighbours_number():
    text, wells, _ = own.build(EXTRACTED, library(), {}, top="core")
    found = lines_of(text)
    # well_1 couples most to xleg_g1 (no number), so name order decides; well_2 likewise
    assert {found["xleg_xrdn1"].split()[2], found["xleg_xrdn2"].split()[2]} == {"xleg_dn1", "xleg_dn2"}
    assert sorted(w[:2] for w in wells)[0][0].startswith("xleg_dn")
    assert all("dw" not in line for line in text.splitlines())


def test_well_capacitors_are_listed_not_kept():
    text, wells, _ = own.build(EXTRACTED, library(), {}, top="core")
    assert sum(f for *_, f in wells) == pytest.approx(52e-15)
    assert "Cw0 ant vss 1.2e-14" in text
    assert not any(line.startswith(("Cw1", "Cw2", "Cw3")) for line in text.splitlines())


def test_strap_goes_between_terminal_and_net():
    text, _, _ = own.build(EXTRACTED, library(), {("xleg_xm1", "d"): 0.25, ("xleg_xm1", "s"): 0.5}, top="core")
    found = lines_of(text)
    assert found["xleg_xm1"].split()[1] == "xleg_xm1_d"
    assert found["xleg_xm1"].split()[3] == "xleg_xm1_s"
    assert found["Rstrap_xleg_xm1_d"].split()[1:] == ["xleg_xm1_d", "ant", "0.25"]
    assert found["Rstrap_xleg_xm1_s"].split()[1:] == ["xleg_xm1_s", "xleg_n1", "0.5"]


@pytest.mark.parametrize("straps", [{("xleg_xm1", "d"): 0.0}, {("xleg_xm9", "d"): 0.3}])
def test_bad_strap_fails(straps):
    with pytest.raises(own.NetlistError):
        own.build(EXTRACTED, library(), straps, top="core")


def test_esd_sidewall_is_listed_and_dropped():
    text, _, sidewalls = own.build(EXTRACTED, library(), {}, top="core")
    assert "perim=0" in lines_of(text)["xleg_xd1"]
    # Magic writes 18 um as 1.8e7 pm
    assert sidewalls == [("xleg_xd1", "vss", "tx", pytest.approx(18.0))]


def test_extra_device_fails():
    extra = EXTRACTED.replace(".ends core", "X9 TX VSS VSS sky130_fd_pr__res_high_po_0p35 l=5\n.ends core")
    with pytest.raises(own.NetlistError):
        own.build(extra, library(), {}, top="core")


def test_missing_device_fails():
    short = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X5"))
    with pytest.raises(own.NetlistError):
        own.build(short, library(), {}, top="core")


def test_garbled_capacitor_fails():
    with pytest.raises(own.NetlistError):
        own.build(EXTRACTED.replace("Cw0 ANT VSS 12f", "Cw0 ANT VSS twelve"), library(), {}, top="core")


def test_no_subcircuit_fails():
    with pytest.raises(own.NetlistError):
        own.build("* empty\n", library(), {}, top="core")


def test_schematic_with_a_d_element_fails():
    broken = SCHEMATIC.replace("**.ends", "DPW1 VSS DN1 jpw2dn area=5\n**.ends")
    found = own.subcircuits(broken)
    found.update(own.subcircuits(TOP))
    with pytest.raises(own.NetlistError):
        own.build(EXTRACTED, found, {}, top="core")


def test_rf_path_without_straps_fails():
    with pytest.raises(own.NetlistError):
        own.build(EXTRACTED, library(), {}, top="core", rf_cells=("leg",))


def test_rf_path_with_one_strap_missing_fails():
    with pytest.raises(own.NetlistError):
        own.build(EXTRACTED, library(), {("xleg_xm1", "d"): 0.2}, top="core", rf_cells=("leg",))


def test_rf_path_with_its_straps_passes():
    text, _, _ = own.build(EXTRACTED, library(), {("xleg_xm1", "d"): 0.2, ("xleg_xm1", "s"): 0.1},
                           top="core", rf_cells=("leg",))
    assert "Rstrap_xleg_xm1_s" in text
