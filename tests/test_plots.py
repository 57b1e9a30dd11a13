"""Tests of the datasheet's plot generators (docs/plots/): reading runs, logs and the model's
CSV files, the points that each plot marks, and the generators end to end."""
import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLOTS = ROOT / "docs" / "plots"
sys.path.insert(0, str(PLOTS))
import plotlib  # noqa: E402
import plot_compression  # noqa: E402
import plot_mode_change  # noqa: E402
import plot_model_rf  # noqa: E402
import plot_trim_yield  # noqa: E402
import plot_vg_code  # noqa: E402

PlotError = plotlib.PlotError


def png_size(path):
    """Width and height from a PNG's header."""
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def generate(script, *args):
    return subprocess.run([sys.executable, str(PLOTS / script), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def assert_small_png(path):
    assert png_size(path) == (800, 500)
    assert path.stat().st_size < 150_000


# RUN FOLDERS AND LOGS

def test_figure_reads_one_value():
    assert plotlib.figure(CASES / "plots_rf" / "tt" / "run.log", "il_db") == pytest.approx(0.993189, abs=1e-9)
    assert plotlib.figure(CASES / "plots_rf" / "tt" / "run.log", "il_match_db") == pytest.approx(8.66195e-5)


@pytest.mark.parametrize("case, name", [("plots_rf_garbled", "iso_db"), ("plots_rf_missing", "rl_db")])
def test_figure_garbled_or_missing_fails(case, name):
    with pytest.raises(PlotError):
        plotlib.figure(CASES / case / "tt" / "run.log", name)


def test_figure_printed_twice_fails():
    with pytest.raises(PlotError):
        plotlib.figure(CASES / "plots_vg_code_twice.log", "vg_code3_v")


def test_figure_missing_file_fails(tmp_path):
    with pytest.raises(PlotError):
        plotlib.figure(tmp_path / "run.log", "il_db")


def test_run_condition_against_the_corner_table():
    assert plotlib.run_condition(CASES / "plots_rf" / "tt", "tt") == "tt (3.3 V, 27 C)"
    assert plotlib.run_condition(CASES / "plots_rf" / "ff_hot", "ff_hot") == "ff_hot (3.6 V, 105 C)"


def test_run_condition_wrong_folder_or_run_fails(tmp_path):
    with pytest.raises(PlotError):
        plotlib.run_condition(CASES / "plots_rf" / "ff_hot", "tt")          # folder of another corner
    with pytest.raises(PlotError):
        plotlib.run_condition(CASES / "plots_rf" / "tt", "nocorner")        # not a corner
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text("* run at ff, 3.6 V, 105 C, res low, cap low\n")
    with pytest.raises(PlotError):
        plotlib.run_condition(folder, "tt")                                 # run at ff_hot's conditions
    (folder / "run.sp").write_text("* run at tt, 2.5 V, 27 C\n")
    with pytest.raises(PlotError):
        plotlib.run_condition(folder, "tt")                                 # tt at another supply
    (folder / "run.sp").write_text("siatra rf\n")
    with pytest.raises(PlotError):
        plotlib.run_condition(folder, "tt")                                 # no corner line


def test_cell_sources():
    assert plotlib.cell_sources(CASES / "plots_rf" / "tt") == {"siatra_core": "extracted", "dac4": "schematic"}
    plotlib.require_extracted(CASES / "plots_rf" / "tt")
    with pytest.raises(PlotError):
        plotlib.require_extracted(CASES / "plots_schematic" / "tt")
    assert plotlib.sources_note({"dac4": "schematic", "siatra_core": "extracted", "gbias_buf": "schematic"}) == \
        "siatra_core extracted; dac4, gbias_buf schematic"


def test_corner_runs():
    assert plotlib.corner_runs(["tt=a/tt", "ff_hot=b/ff_hot"]) == {"tt": "a/tt", "ff_hot": "b/ff_hot"}
    for bad in (["tt"], ["=a"], ["tt=a", "tt=b"], []):
        with pytest.raises(PlotError):
            plotlib.corner_runs(bad)


def test_runs_note_collapses_the_corner():
    note = plotlib.runs_note({"tt": "build/plots/rf_tt/spec/rf/tt", "ff_hot": "build/plots/rf_ff_hot/spec/rf/ff_hot"})
    assert note == "Runs build/plots/rf_{corner}/spec/rf/{corner} for corner = tt, ff_hot"


def test_save_size_and_limit(tmp_path, monkeypatch):
    fig, ax = plotlib.new_figure()
    ax.plot([0, 1], [0, 1])
    plotlib.save(fig, tmp_path / "a.png")
    assert png_size(tmp_path / "a.png") == (800, 500)
    monkeypatch.setattr(plotlib, "MAX_PNG_BYTES", 100)
    fig, ax = plotlib.new_figure()
    ax.plot([0, 1], [0, 1])
    with pytest.raises(PlotError):
        plotlib.save(fig, tmp_path / "b.png")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.png"]


# COMPRESSION
# The case: levels -5 to +20 dBm in 5 dB steps, 1 dB small-signal loss, compressed by
# 0, 0, 0, 0.5, 1.5 and 3 dB: the 1 dB point is +12.5 dBm, with +10.5 dBm out.

def test_compression_curve_known_answer():
    curve = plot_compression.compression_curve(CASES / "plots_compression" / "tt")
    assert curve["pin"] == pytest.approx([-5, 0, 5, 10, 15, 20], abs=1e-6)
    assert curve["pout"] == pytest.approx([-6, -1, 4, 8.5, 12.5, 16], abs=1e-6)
    assert curve["gain_ss"] == pytest.approx(-1.0, abs=1e-6)
    assert curve["p1db"] == pytest.approx(12.5, abs=1e-6)
    assert curve["pout_p1db"] == pytest.approx(10.5, abs=1e-6)


def test_compression_lowest_both_orders():
    assert plot_compression.lowest({"tt": 24.1, "ss_hot": 22.9}) == ("ss_hot", 22.9)
    assert plot_compression.lowest({"tt": 22.9, "ss_hot": 24.1}) == ("tt", 22.9)
    with pytest.raises(PlotError):
        plot_compression.lowest({})


def test_compression_missing_or_garbled_level_fails(tmp_path):
    with pytest.raises(Exception):
        plot_compression.compression_curve(tmp_path)
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "plots_compression" / "tt", folder)
    level = folder / "compression_level_3.dat"
    level.write_text(level.read_text().replace("3.3", "3.3.3", 1))
    with pytest.raises(Exception, match="garbled"):
        plot_compression.compression_curve(folder)
    (folder / "compression_level_3.dat").unlink()
    with pytest.raises(Exception, match="numbered"):
        plot_compression.compression_curve(folder)


def test_compression_generator(tmp_path):
    out = tmp_path / "compression.png"
    done = generate("plot_compression.py", out, f"tt={CASES / 'plots_compression' / 'tt'}")
    assert done.returncode == 0, done.stderr
    assert "tt: p1db_dbm = 12.500" in done.stdout
    assert_small_png(out)
    bad = generate("plot_compression.py", tmp_path / "bad.png", f"tt={tmp_path / 'tt'}")
    assert bad.returncode != 0 and not (tmp_path / "bad.png").exists()


# MODE CHANGE
# TXEN rises at 0.05 us and falls at 1.05 us; each path's gain approaches 0.9 exponentially
# from 10% of it after the edge that selects it, with its own time constant.

F = 2e9
STEP = 25e-12
EDGE_TX, EDGE_RX, END = 0.05e-6, 1.05e-6, 2.05e-6
ON, OFF, START = 0.9, 0.01, 0.9


def settle_expected(tau):
    return tau * math.log(START / (1 - 10 ** (-0.1 / 20)))


def mode_columns(tau_tx, tau_rx):
    time = np.arange(0, END, STEP)
    txen = np.where((time >= EDGE_TX) & (time < EDGE_RX), 1.8, 0.0)
    g_tx = np.where(txen > 0, ON * (1 - START * np.exp(-(time - EDGE_TX) / tau_tx)), OFF)
    g_rx = np.where(time < EDGE_TX, ON, OFF)
    g_rx = np.where(time >= EDGE_RX, ON * (1 - START * np.exp(-(time - EDGE_RX) / tau_rx)), g_rx)
    return {"time": time, "v(src)": 0.4 * np.sin(2 * np.pi * F * time),
            "v(tx)": 0.2 * g_tx * np.sin(2 * np.pi * F * time + 0.3),
            "v(rx)": 0.2 * g_rx * np.sin(2 * np.pi * F * time - 0.7),
            "v(txen)": txen, "v(xdut.txs)": txen, "v(xdut.rxs)": 1.8 - txen}


@pytest.mark.parametrize("tau_tx, tau_rx, slow", [(40e-9, 20e-9, "tx"), (20e-9, 40e-9, "rx")])
def test_mode_change_marks_both_orders(tau_tx, tau_rx, slow):
    tr = plot_mode_change.traces(mode_columns(tau_tx, tau_rx))
    tx, rx = tr["marks"]
    assert (tx["mode"], rx["mode"]) == ("tx", "rx")
    assert tx["t_edge"] == pytest.approx(EDGE_TX, abs=STEP)
    assert rx["t_edge"] == pytest.approx(EDGE_RX, abs=STEP)
    period = 1 / F
    assert tx["t_settled"] - tx["t_edge"] == pytest.approx(settle_expected(tau_tx), abs=1.5 * period)
    assert rx["t_settled"] - rx["t_edge"] == pytest.approx(settle_expected(tau_rx), abs=1.5 * period)
    assert tx["final_db"] == pytest.approx(-20 * math.log10(ON), abs=0.01)
    assert plot_mode_change.slowest(tr["marks"])["mode"] == slow
    # available -3.98 dBm; linear resampling of 20 points a period reads about 0.05 dB low
    assert tr["tone_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 100 / 1e-3), abs=0.1)


def test_mode_change_deviation_settles():
    columns = mode_columns(30e-9, 30e-9)
    tr = plot_mode_change.traces(columns)
    t, deviation = plot_mode_change.selected_deviation(tr, columns["time"][-1])
    assert np.all(np.isnan(deviation[t < EDGE_TX - 1 / F]))
    late = (t > EDGE_TX + 0.5e-6) & (t < EDGE_RX - 2 / F)
    assert np.max(np.abs(deviation[late])) < 0.01
    early = (t > EDGE_TX) & (t < EDGE_TX + 5e-9)
    assert np.min(deviation[early]) > 5          # 20 dB down at the edge, less the settled loss


def test_mode_change_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_mode_change.load(tmp_path)
    (tmp_path / "mode_change.dat").write_text(
        "time v(src) v(tx) v(rx) v(txen) v(xdut.txs) v(xdut.rxs) v(xdut.vg)\n0 0 0 0 0 0 x 1.5\n")
    with pytest.raises(Exception):
        plot_mode_change.load(tmp_path)
    columns = mode_columns(30e-9, 30e-9)
    names = ["time", "v(src)", "v(tx)", "v(rx)", "v(txen)", "v(xdut.txs)", "v(xdut.rxs)"]
    with open(tmp_path / "mode_change.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[n][:400] for n in names]), fmt="%.9e")
    with pytest.raises(PlotError, match="no column v\\(xdut.vg\\)"):
        plot_mode_change.load(tmp_path)


def test_mode_change_generator(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "plots_rf" / "tt", folder)
    columns = mode_columns(40e-9, 20e-9)
    names = ["time", "v(src)", "v(tx)", "v(rx)", "v(txen)", "v(xdut.txs)", "v(xdut.rxs)"]
    with open(folder / "mode_change.dat", "w") as handle:
        handle.write(" ".join(names + ["v(xdut.vg)"]) + "\n")
        np.savetxt(handle, np.column_stack([columns[n] for n in names] + [np.full(len(columns["time"]), 1.5)]),
                   fmt="%.9e")
    out = tmp_path / "mode_change.png"
    done = generate("plot_mode_change.py", out, f"tt={folder}")
    assert done.returncode == 0, done.stderr
    assert_small_png(out)
    bad = generate("plot_mode_change.py", tmp_path / "bad.png", f"ff_hot={folder}")
    assert bad.returncode != 0 and not (tmp_path / "bad.png").exists()


# VG_ON AGAINST CODE
# The case: 1.2 V + 40 mV a code less 1 mV, except code 6 (+1 mV) and code 12 (-4 mV).

def test_vg_codes_known_answer():
    vg = plot_vg_code.read_codes(CASES / "plots_vg_code" / "tt" / "run.log")
    assert len(vg) == 16
    assert vg[0] == pytest.approx(1.199)
    assert vg[15] == pytest.approx(1.799)
    assert plot_vg_code.worst_error(vg) == (12, pytest.approx(-4.0, abs=1e-6))
    assert plotlib.figure(CASES / "plots_vg_code" / "tt" / "run.log", "step_err_mv") == 5


def test_vg_worst_error_both_orders():
    ideal = plot_vg_code.ideal(np.arange(16))
    a = ideal.copy()
    a[3] += 3e-3
    a[10] -= 2e-3
    assert plot_vg_code.worst_error(a) == (3, pytest.approx(3.0))
    b = ideal.copy()
    b[3] += 2e-3
    b[10] -= 3e-3
    assert plot_vg_code.worst_error(b) == (10, pytest.approx(-3.0))


@pytest.mark.parametrize("case", ["plots_vg_code_garbled.log", "plots_vg_code_missing.log",
                                  "plots_vg_code_twice.log", "plots_vg_code_none.log"])
def test_vg_codes_garbled_or_missing_fails(case):
    with pytest.raises(PlotError):
        plot_vg_code.read_codes(CASES / case)


def test_vg_code_generator(tmp_path):
    out = tmp_path / "vg_code.png"
    done = generate("plot_vg_code.py", out, f"tt={CASES / 'plots_vg_code' / 'tt'}")
    assert done.returncode == 0, done.stderr
    assert "-4.00 mV at code 12" in done.stdout
    assert_small_png(out)


# MODEL CURVES
# The case: tt trims to code 8 and ff_hot to code 5; at 2 GHz the model reads, in TX mode,
# tt code 8: 1.0 dB loss, 35 dB isolation, 22 dB return loss at ANT; tt code 5: 1.7 dB;
# tt code 8 in RX mode: 1.05 dB; ff_hot code 5: 1.2 dB.

def model_case():
    curves = plot_model_rf.read_curves([CASES / "plots_model_curves.csv"])
    codes = plot_model_rf.read_trim_codes(CASES / "plots_model_codes.csv")
    return curves, codes


def test_model_curves_known_answer():
    curves, codes = model_case()
    assert codes == {"tt": 8, "ff_hot": 5}
    tt = plot_model_rf.trimmed_curve(curves, "tt", codes["tt"])
    assert plot_model_rf.at_frequency(tt, "il_db") == pytest.approx(1.0)
    assert plot_model_rf.at_frequency(tt, "iso_db") == pytest.approx(35.0)
    assert plot_model_rf.at_frequency(tt, "rl_ant_db") == pytest.approx(22.0)
    assert plot_model_rf.at_frequency(tt, "rl_tx_db") == pytest.approx(20.0)
    assert plot_model_rf.at_frequency(tt, "il_db", 1.5e9) == pytest.approx(0.95)
    assert plot_model_rf.at_frequency(plot_model_rf.trimmed_curve(curves, "tt", 5), "il_db") == pytest.approx(1.7)
    rx = plot_model_rf.trimmed_curve(curves, "tt", 8, "rx")
    assert plot_model_rf.at_frequency(rx, "il_db") == pytest.approx(1.05)
    ff = plot_model_rf.trimmed_curve(curves, "ff_hot", codes["ff_hot"])
    assert plot_model_rf.at_frequency(ff, "il_db") == pytest.approx(1.2)
    assert list(ff["freq_hz"]) == [0.5e9, 1e9, 2e9, 3e9]


@pytest.mark.parametrize("case", ["plots_model_curves_nan.csv", "plots_model_curves_header.csv",
                                  "plots_model_curves_mode.csv", "plots_model_curves_none.csv"])
def test_model_curves_garbled_or_missing_fails(case):
    with pytest.raises(PlotError):
        plot_model_rf.read_curves([CASES / case])


def test_model_curve_short_or_absent_fails():
    curves = plot_model_rf.read_curves([CASES / "plots_model_curves_short.csv"])
    with pytest.raises(PlotError, match="spans"):
        plot_model_rf.trimmed_curve(curves, "tt", 8)
    with pytest.raises(PlotError):
        plot_model_rf.trimmed_curve(curves, "ss_hot", 8)


def test_model_curves_twice_fails():
    path = CASES / "plots_model_curves.csv"
    with pytest.raises(PlotError, match="twice"):
        plot_model_rf.read_curves([path, path])
    with pytest.raises(PlotError, match="twice"):
        plot_model_rf.read_trim_codes(CASES / "plots_model_codes_twice.csv")


def test_extracted_points():
    point = plot_model_rf.extracted_points(CASES / "plots_rf" / "tt")
    assert point == {"il_db": pytest.approx(0.993189), "iso_db": pytest.approx(36.5362),
                     "rl_db": pytest.approx(26.4967), "code": 8}
    for case in ("plots_rf_garbled", "plots_rf_missing"):
        with pytest.raises(PlotError):
            plot_model_rf.extracted_points(CASES / case / "tt")


def test_largest_il_error_both_orders():
    curves, codes = model_case()
    trimmed = {corner: plot_model_rf.trimmed_curve(curves, corner, code) for corner, code in codes.items()}
    # model 1.0 (tt) and 1.2 dB (ff_hot)
    corner, error = plot_model_rf.largest_il_error(trimmed, {"tt": {"il_db": 0.9}, "ff_hot": {"il_db": 1.25}})
    assert (corner, error) == ("tt", pytest.approx(0.1))
    corner, error = plot_model_rf.largest_il_error(trimmed, {"tt": {"il_db": 0.95}, "ff_hot": {"il_db": 1.3}})
    assert (corner, error) == ("ff_hot", pytest.approx(-0.1))


def test_model_rf_generator(tmp_path):
    out = tmp_path / "model_rf.png"
    done = generate("plot_model_rf.py", out, "--curves", CASES / "plots_model_curves.csv",
                    "--codes", CASES / "plots_model_codes.csv",
                    "--rf", f"tt={CASES / 'plots_rf' / 'tt'}", f"ff_hot={CASES / 'plots_rf' / 'ff_hot'}")
    assert done.returncode == 0, done.stderr
    assert "tt: code 8, model at 2 GHz: il 1.000 dB" in done.stdout
    assert_small_png(out)
    # the model's code must be the code that the rf run's trim found
    codes = tmp_path / "codes.csv"
    codes.write_text("corner,code\ntt,5\n")
    bad = generate("plot_model_rf.py", tmp_path / "bad.png", "--curves", CASES / "plots_model_curves.csv",
                   "--codes", codes, "--rf", f"tt={CASES / 'plots_rf' / 'tt'}")
    assert bad.returncode != 0 and "code" in bad.stderr and not (tmp_path / "bad.png").exists()


# TRIM YIELD
# The case: 10 parts, one at +12.5% (outside) and one at -10.0% (on the edge, inside): 90%.

def test_yield_known_answer():
    codes, errors, stated = plot_trim_yield.read_yield(CASES / "plots_yield.csv")
    assert list(codes) == [8, 8, 9, 7, 8, 10, 8, 9, 7, 8]
    assert errors[4] == 12.5
    assert stated == 90.0
    assert plot_trim_yield.yield_pct(errors) == pytest.approx(90.0)
    plot_trim_yield.check_stated(90.0, stated, len(errors))
    assert plot_trim_yield.yield_pct([10.0, -10.0, 10.01]) == pytest.approx(200 / 3)
    assert plot_trim_yield.yield_pct([-10.01, 9.99]) == pytest.approx(50.0)


def test_yield_without_summary():
    codes, errors, stated = plot_trim_yield.read_yield(CASES / "plots_yield_nosummary.csv")
    assert stated is None and len(codes) == 10


def test_yield_wrong_summary_fails():
    codes, errors, stated = plot_trim_yield.read_yield(CASES / "plots_yield_wrong_summary.csv")
    with pytest.raises(PlotError):
        plot_trim_yield.check_stated(plot_trim_yield.yield_pct(errors), stated, len(errors))


@pytest.mark.parametrize("case", ["plots_yield_garbled.csv", "plots_yield_code.csv", "plots_yield_none.csv",
                                  "plots_model_codes.csv"])
def test_yield_garbled_or_missing_fails(case):
    with pytest.raises(PlotError):
        plot_trim_yield.read_yield(CASES / case)


def test_yield_generator(tmp_path):
    out = tmp_path / "trim_yield.png"
    done = generate("plot_trim_yield.py", out, CASES / "plots_yield.csv")
    assert done.returncode == 0, done.stderr
    assert "yield_pct = 90.00 (10 parts)" in done.stdout
    assert_small_png(out)
    bad = generate("plot_trim_yield.py", tmp_path / "bad.png", CASES / "plots_yield_wrong_summary.csv")
    assert bad.returncode != 0 and not (tmp_path / "bad.png").exists()
