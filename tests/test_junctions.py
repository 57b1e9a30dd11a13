import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import junctions  # noqa: E402


def test_card_at_zero_bias_is_area_plus_perimeter():
    # 100 um2 and 40 um of p-well in deep n-well: 0.3824 fF/um2 and 0.3743 fF/um
    assert junctions.junction_farads("jpw2dn", 100, 40) == pytest.approx(38.24e-15 + 14.972e-15, rel=1e-4)


def test_reverse_bias_lowers_the_card():
    zero = junctions.junction_farads("jps2dn", 500, 0)
    biased = junctions.junction_farads("jps2dn", 500, 0, reverse=3.3)
    # area term alone: (1 + 3.3 / 0.5348) ** 0.49
    assert zero / biased == pytest.approx((1 + 3.3 / 0.5348) ** 0.49, rel=1e-6)
    assert biased < zero


@pytest.mark.parametrize("couplings, body", [
    ({"vss": 70e-15, "x_bd1": 50e-15, "x_n1": 4e-15}, "x_bd1"),
    ({"vss": 70e-15, "x_n1": 4e-15, "x_bd1": 50e-15}, "x_bd1"),
    ({"vss": 120e-15, "x_e1": 5e-15}, "vss"),
])
def test_body_is_the_strongest_neighbour(couplings, body):
    assert junctions.body_of(couplings) == body


def test_wells_pair_with_the_nearest_area_both_orders():
    wells = {"a_dn1": {"vss": 120e-15 * 100}, "a_dn2": {"vss": 120e-15 * 400}}
    small = {"pw_area": 40, "pw_perim": 1, "dn_area": 60, "dn_perim": 1}
    large = {"pw_area": 150, "pw_perim": 2, "dn_area": 250, "dn_perim": 2}
    for drawn in ([small, large], [large, small]):
        pairs = junctions.assign(wells, drawn)
        assert pairs["a_dn1"] is small and pairs["a_dn2"] is large


def test_more_nets_than_wells_fails():
    wells = {"a_dn1": {"vss": 1e-14}, "a_dn2": {"vss": 1e-14}}
    with pytest.raises(junctions.WellError):
        junctions.assign(wells, [{"pw_area": 1, "pw_perim": 1, "dn_area": 1, "dn_perim": 1}])


def test_include_writes_both_junctions():
    pairs = {"xarm_dn1": {"pw_area": 377, "pw_perim": 115.5, "dn_area": 550, "dn_perim": 127}}
    text = junctions.include(pairs, {"xarm_dn1": {"vss": 7e-14, "xarm_bd1": 5e-14}},
                             [("xesd_xd4", "xesd_e3", "ant", 418.8)])
    assert "Dpw_xarm_dn1 xcore.xarm_bd1 xcore.xarm_dn1 jpw2dn area=377 pj=115.5" in text
    assert "Dsub_xarm_dn1 VSS xcore.xarm_dn1 jps2dn area=550 pj=127" in text
    # a core port is siatra_top's own net, not an inner one
    assert "Csw_xesd_xd4 xcore.xesd_e3 ANT {3.6001e-17*sw_func_nsd_pw_cj*418.8}" in text
    assert "Dsw_xesd_xd4 xcore.xesd_e3 ANT jpw2nd_sw area=418.8" in text


def test_garbled_wells_file_fails(tmp_path):
    path = tmp_path / "wells.txt"
    path.write_text("xarm_dn1 vss\n")
    with pytest.raises(junctions.WellError):
        junctions.read_wells(str(path))


def test_empty_wells_file_fails(tmp_path):
    path = tmp_path / "wells.txt"
    path.write_text("")
    with pytest.raises(junctions.WellError):
        junctions.read_wells(str(path))


def test_garbled_sidewalls_fail(tmp_path):
    path = tmp_path / "sidewalls.txt"
    path.write_text("xesd_xd1 vss xesd_e1 0\n")
    with pytest.raises(junctions.WellError):
        junctions.read_sidewalls(str(path))
