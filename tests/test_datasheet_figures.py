"""Tests of the datasheet's table of figures (docs/datasheet_figures.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import datasheet_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def row_of(lines, about):
    found = [line for line in lines if line.startswith(f"| {about} |")]
    assert len(found) == 1, lines
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_min_typ_max_over_corners():
    lines = figures.table([(CASES / "rows.toml", CASES / "values.csv")])
    loss = row_of(lines, "Insertion loss")
    # min, typical at tt, max: the unequal corners in file order 1.0, 1.25, 0.9
    assert loss[1:4] == ["0.9", "1", "1.25"]
    assert loss[5] == "at most 1.5 dB"
    assert loss[7] == "extracted core and cells"
    margin = row_of(lines, "Phase margin")
    # three tt values 90, 70, 95: typical is their median, the extremes span the corners
    assert margin[1:4] == ["70", "90", "95"]
    assert margin[5] == "at least 60 deg"
    assert margin[7] == "extracted core and cells"


def test_extremes_do_not_follow_file_order(tmp_path):
    text = (CASES / "values.csv").read_text().strip().split("\n")
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([text[0]] + text[1:][::-1]))
    lines = figures.table([(CASES / "rows.toml", reordered)])
    assert row_of(lines, "Insertion loss")[1:4] == ["0.9", "1", "1.25"]


def test_a_3_sigma_row_gives_its_ends_and_mean():
    lines = figures.table([(CASES / "rows.toml", CASES / "values.csv")])
    offset = row_of(lines, "Offset")
    # the two ends in file order +1.9, -1.5: min -1.5, mean +0.2, max +1.9
    assert offset[1:4] == ["-1.5", "0.2", "1.9"]
    assert offset[6] == "tt; mean and 3 sigma over 30 mismatch samples"


def test_a_3_sigma_row_with_one_end_fails(tmp_path):
    text = (CASES / "values.csv").read_text().strip().split("\n")
    cut = tmp_path / "values.csv"
    cut.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(figures.FigureError, match="two ends"):
        figures.table([(CASES / "rows.toml", cut)])


def test_garbled_value_fails():
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.table([(CASES / "rows.toml", CASES / "values_garbled.csv")])


def test_row_without_value_fails():
    with pytest.raises(figures.FigureError, match="no value of row margin"):
        figures.table([(CASES / "rows.toml", CASES / "values_missing_row.csv")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.table([(CASES / "rows.toml", tmp_path / "absent.csv")])


def test_markers_are_required():
    with pytest.raises(figures.FigureError, match="marker"):
        figures.replace_between("no markers here", ["| a |"], "a run")
    text = f"head\n{figures.BEGIN}\nold\n{figures.END}\ntail\n"
    out = figures.replace_between(text, ["| new |"], "run X")
    assert "old" not in out and "| new |" in out and "run X" in out
    assert out.startswith("head\n") and out.endswith("tail\n")


def test_every_bench_of_the_project_has_a_source():
    for config in ("signoff/siatra.toml", "signoff/siatra_core.toml"):
        for name, spec in figures.read_rows(ROOT / config).items():
            assert spec["figure"].split(".")[0] in figures.SOURCE, name
