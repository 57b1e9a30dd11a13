import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "strap_resistance.py"
spec = importlib.util.spec_from_file_location("strap_resistance", SCRIPT)
straps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(straps)

KNOWN = ROOT / "tests" / "cases" / "straps_known.tsv"
HEADER = "\t".join(straps.COLUMNS)

# Hand values: 10 squares of metal2 is 1.25 ohm, 9 via1 cuts 0.5 ohm;
# metal2 and metal3 stacked, 1.25 and 0.47 ohm in parallel, plus 2 squares of
# finger metal1 and 31 mcon in series; 0.1 square of metal3 plus 11 via2.
A_TO_M1D = 1.25 + 4.5 / 9
M1S_TO_B = 1.25 * 0.47 / (1.25 + 0.47) + 0.25 + 9.3 / 31
P_TO_M1D = 0.0047 + 3.41 / 11


def write(tmp_path, lines):
    path = tmp_path / "straps.tsv"
    path.write_text("\n".join([HEADER] + lines) + "\n")
    return path


def test_known_straps():
    links = straps.link_resistance(straps.read_table(KNOWN))
    assert links[("c1", "A", "A", "M1.d")] == pytest.approx(A_TO_M1D, rel=1e-9)
    assert links[("c1", "B", "M1.s", "B")] == pytest.approx(M1S_TO_B, rel=1e-9)
    assert links[("c2", "P", "P", "M1.d")] == pytest.approx(P_TO_M1D, rel=1e-9)


def test_path_sums_one_cell_only():
    paths = straps.path_resistance(straps.link_resistance(straps.read_table(KNOWN)))
    assert paths["c1"] == pytest.approx(A_TO_M1D + M1S_TO_B, rel=1e-9)
    assert paths["c2"] == pytest.approx(P_TO_M1D, rel=1e-9)


def test_length_along_the_current(tmp_path):
    long_strap = write(tmp_path, ["strap\tc\tN\tM1.s\tN\tmetal2\t10\t1\t1"])
    along = straps.link_resistance(straps.read_table(long_strap))
    wide_strap = write(tmp_path, ["strap\tc\tN\tM1.s\tN\tmetal2\t1\t10\t1"])
    across = straps.link_resistance(straps.read_table(wide_strap))
    assert along[("c", "N", "M1.s", "N")] == pytest.approx(1.25)
    assert across[("c", "N", "M1.s", "N")] == pytest.approx(0.0125)


def test_pieces_of_one_layer_in_series(tmp_path):
    path = write(tmp_path, ["strap\tc\tN\tM1.s\tN\tmetal2\t5\t1\t1",
                            "strap\tc\tN\tM1.s\tN\tmetal2\t5\t1\t1"])
    links = straps.link_resistance(straps.read_table(path))
    assert links[("c", "N", "M1.s", "N")] == pytest.approx(1.25)


def test_via_arrays_divide_by_cuts(tmp_path):
    path = write(tmp_path, ["via\tc\tN\tM1.s\tN\tvia1\t0\t0\t2",
                            "via\tc\tN\tM1.s\tN\tvia1\t0\t0\t4"])
    links = straps.link_resistance(straps.read_table(path))
    assert links[("c", "N", "M1.s", "N")] == pytest.approx(4.5 / 2 + 4.5 / 4)


def test_command_prints_paths(capsys):
    assert straps.main([str(KNOWN)]) == 0
    out = capsys.readouterr().out
    assert f"c1_path_ohm = {A_TO_M1D + M1S_TO_B:.4f}" in out
    assert f"c2_path_ohm = {P_TO_M1D:.4f}" in out


@pytest.mark.parametrize("lines", [
    [],
    ["strap\tc\tN\tM1.s\tN\tmetal2\t10\t1"],
    ["strap\tc\tN\tM1.s\tN\tmetal2\tten\t1\t1"],
    ["strap\tc\tN\tM1.s\tN\tpoly\t10\t1\t1"],
    ["strap\tc\tN\tM1.s\tN\tmetal2\t10\t0\t1"],
    ["via\tc\tN\tM1.s\tN\tvia1\t0\t0\t0"],
    ["via\tc\tN\tM1.s\tN\tvia9\t0\t0\t4"],
    ["wire\tc\tN\tM1.s\tN\tmetal2\t10\t1\t1"],
])
def test_garbled_table_fails(tmp_path, lines):
    path = write(tmp_path, lines)
    with pytest.raises(straps.TableError):
        straps.read_table(path)
    assert straps.main([str(path)]) == 1


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "straps.tsv"
    path.write_text("cell\tnet\tlayer\nc\tN\tmetal2\n")
    with pytest.raises(straps.TableError):
        straps.read_table(path)


def test_missing_or_empty_file_fails(tmp_path):
    assert straps.main([str(tmp_path / "absent.tsv")]) == 1
    empty = tmp_path / "empty.tsv"
    empty.write_text("")
    assert straps.main([str(empty)]) == 1
