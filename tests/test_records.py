"""Tests of the model's record writer (model/records.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402

SUMMARY = """rep_sigma_pct = 0.2
offset_mean_mv = 0.1
offset_sigma_mv = 0.6
vg_sigma_mv = 8.0
parts = 3
seed = 1
replica_err_min_pct = -0.5
replica_err_max_pct = 5.5
yield_pct = 66.67
"""


def folder_with(tmp_path, corners=records.CORNERS, il_at_code=None):
    """A records folder: flat curves (IL 1 dB, code 8 at 2 GHz per il_at_code), codes and yields."""
    il_at_code = il_at_code or {}
    (tmp_path / "model_codes.csv").write_text("corner,code\n" + "".join(f"{c},8\n" for c in corners))
    rows = ["corner,mode,code,freq_hz,il_db,iso_db,rl_ant_db,rl_tx_db,rl_rx_db,nf_db"]
    for corner in corners:
        for mode in ("tx", "rx"):
            for code in range(16):
                for ghz in records.BAND_GHZ:
                    il = il_at_code.get((corner, code), 1.0) if ghz == 2.0 else 1.0
                    rows.append(f"{corner},{mode},{code},{ghz * 1e9:g},{il},30,20,20,20,{il}")
    (tmp_path / "model_curves.csv").write_text("\n".join(rows) + "\n")
    for corner in records.YIELD_CORNERS:
        (tmp_path / f"model_yield_{corner}.txt").write_text(SUMMARY)
        (tmp_path / f"model_yield_{corner}.csv").write_text(
            "part,landing_code,replica_err_pct\n0,8,1.0\n1,8,2.0\n2,9,12.0\n")
    return tmp_path


def test_a_whole_run_is_written_without_failures(tmp_path):
    text, failures = records.write_record(folder_with(tmp_path), "run X")
    assert failures == []
    assert "Run: run X." in text
    assert "| tt | 8 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |" in text
    # the landing codes are counted, and the yield is the summary's
    assert "8: 2, 9: 1 | 66.67% |" in text


def test_the_trimmed_code_is_marked_and_each_code_keeps_its_own_loss(tmp_path):
    folder = folder_with(tmp_path, il_at_code={("tt", 8): 0.9, ("tt", 3): 2.5})
    text, _ = records.write_record(folder, "run")
    row = next(line for line in text.splitlines() if line.startswith("| tt | 1.000"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1 + 3] == "2.500" and cells[1 + 8] == "**0.900**"


def test_a_missing_yield_is_a_failure(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "model_yield_ff_hot.txt").unlink()
    text, failures = records.write_record(folder, "run")
    assert len(failures) == 1 and "ff_hot" in failures[0]
    assert "## Failures of this run" in text and "yield at ff_hot" in text
    assert records.main([str(folder), str(tmp_path / "r.md"), "--run", "r"]) == 1
    assert (tmp_path / "r.md").exists()


def test_a_corner_without_curves_is_a_failure(tmp_path):
    folder = folder_with(tmp_path, corners=("tt", "ss_cold", "ff_hot"))
    _, failures = records.write_record(folder, "run")
    assert failures == ["ss_hot: no trimmed code or curves"]


def test_a_garbled_curve_row_fails_the_curves(tmp_path):
    folder = folder_with(tmp_path)
    with open(folder / "model_curves.csv", "a") as handle:
        handle.write("tt,tx,8,2e9,nan,30,20,20,20,1\n")
    _, failures = records.write_record(folder, "run")
    assert any("not finite" in failure for failure in failures)


def test_a_summary_that_disagrees_with_the_draw_fails(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "model_yield_tt.txt").write_text(SUMMARY.replace("parts = 3", "parts = 4"))
    _, failures = records.write_record(folder, "run")
    assert any("4" in failure and "tt" in failure for failure in failures)
