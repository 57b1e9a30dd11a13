import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "compression_post.py"
spec = importlib.util.spec_from_file_location("compression_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

F0 = 2e9
LEVELS = [-5, -2, 0, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22]
GAIN_DB = -1.2
P1DB_TRUE = 11.3
HD2_TRUE = -60.0


def compression_db(pin):
    """Gain compression that grows with input power, exactly 1 dB at P1DB_TRUE."""
    return 10 ** ((pin - P1DB_TRUE) / 10)


def window(periods=4, points=40):
    step = 1 / F0 / points
    return 1e-6 + step * np.arange(periods * points)


def write_level(folder, index, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(folder / f"compression_level_{index}.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def add_terminals(columns, ant, stressed):
    """Every arm terminal at 0 V but the stressed ones, each a sine of known peak."""
    for name in post.TERMINAL_COLUMNS:
        columns[name] = np.zeros_like(ant)
    for arm, k, terminal, peak in stressed:
        columns[f"{arm}{k}_{terminal}"] = peak * ant / np.max(np.abs(ant))


def synthetic_run(folder, stress_scale=(1.0, 1.0), esd_scale=(1.0, 1.0), conduction=(1e-5, 1e-4), compress=True, sidewall=0.0,
                  stressed=(("tx_series", 1, "g", 1.5),), terminal_growth=0.0):
    t = window()
    w = 2 * math.pi * F0
    for index, pin in enumerate(LEVELS):
        source_peak = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        pout = pin + GAIN_DB - (compression_db(pin) if compress else 0.0)
        ant_peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (pout / 10))
        h2 = ant_peak * 10 ** (HD2_TRUE / 20)
        ant = ant_peak * np.sin(w * t) + h2 * np.sin(2 * w * t)
        columns = {"time": t, "ant": ant, "amp": np.full_like(t, source_peak),
                   "tx": 1.1 * ant, "rx": 0.02 * ant, "vbat": np.full_like(t, 3.3)}
        # off series stack: four equal shares, gates at each device's midpoint
        for k in range(1, 4):
            columns[f"rs_n{k}"] = ant * (1 - k / 4)
            columns[f"ts_n{k}"] = 1.1 * ant * (1 - k / 4)
        for k in range(1, 5):
            columns[f"rs_g{k}"] = ant * (1 - (k - 0.5) / 4)
            columns[f"ts_g{k}"] = 1.1 * ant * (1 - (k - 0.5) / 4)
        # device 1 of the RX stack and device 4 take extra swing, scaled by the case
        columns["rs_n1"] = ant * (1 - 0.25 * stress_scale[0])
        columns["rs_n3"] = ant * 0.25 * stress_scale[1]
        for k in range(1, 4):
            columns[f"eg_{k}"] = -ant * k / 4
            columns[f"ev_{k}"] = ant + (3.3 - ant) * k / 4
        for k in range(1, 5):
            columns[f"ig_{k}"] = 1e-4 * np.cos(w * t)
            columns[f"iv_{k}"] = 1e-4 * np.cos(w * t)
        # channel currents of the off devices: conduction[0] peak in the RX series stack
        for k in range(1, 5):
            columns[f"rs_i{k}"] = conduction[0] * np.sin(w * t)
            columns[f"ts_i{k}"] = 0.1 * conduction[0] * np.sin(w * t)
        for k in range(1, 5):
            columns[f"igs_{k}"] = 0.2e-4 * np.cos(w * t)
        columns["igs_3"] = columns["igs_3"] + 1e-6 * esd_scale[0]
        columns["igs_1"] = columns["igs_1"] + 1e-6 * sidewall
        columns["ig_2"] = conduction[1] / 1e-4 * columns["ig_2"]
        columns["ig_4"] = columns["ig_4"] + 2e-6 * esd_scale[0]
        columns["iv_1"] = columns["iv_1"] - 2e-6 * esd_scale[1]
        add_terminals(columns, ant, [(arm, k, t, peak + terminal_growth * pin) for arm, k, t, peak in stressed])
        write_level(folder, index, columns)


# KNOWN ANSWERS

def test_p1db_of_a_known_curve(tmp_path):
    synthetic_run(tmp_path)
    figures, pin, pout, limiter, _ = post.measure(str(tmp_path))
    assert figures["p1db_dbm"] == pytest.approx(P1DB_TRUE, abs=0.25)
    assert figures["gain_ss_db"] == pytest.approx(abs(GAIN_DB), abs=0.1)
    assert pin[0] == pytest.approx(-5.0, abs=0.01)


def test_hd2_of_a_known_tone(tmp_path):
    synthetic_run(tmp_path)
    figures, *_ = post.measure(str(tmp_path))
    assert figures["hd2_dbc"] == pytest.approx(HD2_TRUE, abs=0.1)


def test_p1db_fit_alone():
    pin = np.array(LEVELS, float)
    pout = pin + GAIN_DB - compression_db(pin)
    point, gain, top, reached = post.p1db(pin, pout)
    assert reached and point == pytest.approx(P1DB_TRUE, abs=0.25)
    assert gain == pytest.approx(GAIN_DB, abs=0.1)


def test_p1db_not_reached_is_flagged():
    pin = np.array(LEVELS, float)
    point, _, top, reached = post.p1db(pin, pin - 1.0)
    assert not reached and point == 22 and top == pytest.approx(0.0)


def test_p1db_not_reached_fails(tmp_path):
    synthetic_run(tmp_path, compress=False)
    with pytest.raises(post.DataError):
        post.measure(str(tmp_path))


# TERMINAL VOLTAGES

def test_terminal_peak_at_the_rated_input(tmp_path):
    synthetic_run(tmp_path, stressed=(("tx_series", 1, "g", 1.0),), terminal_growth=0.05)
    figures, _, _, _, device = post.measure(str(tmp_path))
    assert figures["term_max_rated_v"] == pytest.approx(1.0 + 0.05 * post.RATED_DBM, rel=1e-3)
    assert device.startswith("tx_series_m1_v")


def test_terminal_peak_at_p1db_interpolates(tmp_path):
    synthetic_run(tmp_path, stressed=(("rx_shunt", 4, "b", 1.0),), terminal_growth=0.05)
    figures, *_ = post.measure(str(tmp_path))
    assert figures["term_max_p1db_v"] == pytest.approx(1.0 + 0.05 * figures["p1db_dbm"], rel=1e-3)
    assert figures["term_max_p1db_v"] == pytest.approx(1.0 + 0.05 * P1DB_TRUE, abs=0.02)


@pytest.mark.parametrize("peaks, device", [((1.5, 1.7), "rx_shunt_m3"), ((1.7, 1.5), "tx_series_m1")])
def test_terminal_worst_both_orders(tmp_path, peaks, device):
    synthetic_run(tmp_path, stressed=(("tx_series", 1, "g", peaks[0]), ("rx_shunt", 3, "d", peaks[1])))
    figures, _, _, _, found = post.measure(str(tmp_path))
    assert figures["term_max_rated_v"] == pytest.approx(1.7, rel=1e-3)
    assert found.startswith(device + "_v")


def test_terminal_pairs_of_one_device():
    t = window()
    wave = np.sin(2 * math.pi * F0 * t)
    columns = {name: np.zeros_like(t) for name in post.TERMINAL_COLUMNS}
    columns["tx_shunt2_d"] = 1.2 * wave
    columns["tx_shunt2_s"] = -0.6 * wave
    peaks = post.terminal_peaks(columns)
    assert peaks["tx_shunt_m2_vds"] == pytest.approx(1.8, rel=1e-3)
    assert peaks["tx_shunt_m2_vdg"] == pytest.approx(1.2, rel=1e-3)
    assert peaks["tx_shunt_m2_vgb"] == 0.0
    assert len(peaks) == 4 * 4 * 6


def test_at_input_outside_the_sweep_fails():
    with pytest.raises(post.DataError):
        post.at_input([0, 10, 20], [1, 2, 3], 25)


def test_missing_terminal_column_fails(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "compression_level_4.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    drop = names.index("rx_series3_b")
    path.write_text("\n".join(" ".join(w for i, w in enumerate(line.split()) if i != drop) for line in lines) + "\n")
    with pytest.raises(post.DataError):
        post.measure(str(tmp_path))


# SWING SHARES AND WHAT COMPRESSES FIRST

def test_even_stack_shares(tmp_path):
    synthetic_run(tmp_path)
    figures, *_ = post.measure(str(tmp_path))
    # RX series: four equal quarters of ANT, the stack's swing ANT - RX = 0.98 ANT
    assert figures["share_rx_series_m2_pct"] == pytest.approx(25 / 0.98, rel=1e-3)
    assert figures["share_tx_shunt_m1_pct"] == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("scale, largest, smallest", [((1.6, 1.0), 40 / 0.98, 10 / 0.98), ((1.0, 1.6), 38 / 0.98, 10 / 0.98)])
def test_share_worst_both_orders(tmp_path, scale, largest, smallest):
    synthetic_run(tmp_path, stress_scale=scale)
    figures, *_ = post.measure(str(tmp_path))
    assert figures["off_share_max_pct"] == pytest.approx(largest, rel=1e-3)
    assert figures["off_share_min_pct"] == pytest.approx(smallest, rel=1e-3)


@pytest.mark.parametrize("conduction, limiter", [((5e-3, 1e-4), "off stack rx_series"), ((1e-5, 5e-3), "esd string gnd")])
def test_limiter_both_orders(tmp_path, conduction, limiter):
    synthetic_run(tmp_path, conduction=conduction)
    figures, _, _, found, _ = post.measure(str(tmp_path))
    assert found == limiter
    assert figures["peak_rx_series_ma_at_p1db"] == pytest.approx(1e3 * conduction[0], rel=0.01)


def test_capacitive_sine_gives_no_conduction():
    t = window()
    current = 1e-3 * np.cos(2 * math.pi * F0 * t)
    assert abs(post.mean_over_periods(t, current, F0)) < 1e-12


def test_half_wave_pulse_mean():
    t = window(points=400)
    current = 1e-3 * np.maximum(np.sin(2 * math.pi * F0 * t), 0)
    assert post.mean_over_periods(t, current, F0) == pytest.approx(1e-3 / math.pi, rel=0.01)


def test_dft_bin_amplitude_and_sign():
    t = window()
    x = 0.3 * np.sin(2 * math.pi * F0 * t) + 0.1 * np.sin(4 * math.pi * F0 * t)
    assert abs(post.dft_bin(t, x, F0)) == pytest.approx(0.3, rel=1e-6)
    assert abs(post.dft_bin(t, x, 2 * F0)) == pytest.approx(0.1, rel=1e-6)


def test_available_power_of_a_source():
    # 2 V peak open circuit behind 50 ohm: 1 V peak into a matched load, 10 mW
    assert post.available_dbm(2.0) == pytest.approx(10.0, abs=1e-6)


# WORST OF SEVERAL, BOTH ORDERS

def test_worst_both_orders():
    assert post.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert post.worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)


@pytest.mark.parametrize("scale, device", [((1.6, 1.0), "rx_series_m1"), ((1.0, 1.6), "rx_series_m4")])
def test_off_device_worst_both_orders(tmp_path, scale, device):
    synthetic_run(tmp_path, stress_scale=scale)
    figures, *_ = post.measure(str(tmp_path))
    assert figures["vds_off_max_v"] == pytest.approx(figures[f"vds_{device}_v"])
    assert figures["vds_off_max_v"] > 1.2 * figures["vds_tx_shunt_m2_v"]


@pytest.mark.parametrize("scale, expected", [((1.0, 3.0), 6.0), ((3.0, 1.0), 6.0), ((0.5, 2.0), 4.0)])
def test_esd_worst_both_orders(tmp_path, scale, expected):
    synthetic_run(tmp_path, esd_scale=scale)
    figures, *_ = post.measure(str(tmp_path))
    assert figures["esd_cond_ua"] == pytest.approx(expected, rel=1e-3)


def test_sidewall_current_counts(tmp_path):
    # the ground string's first diode conducts through its sidewall diode alone
    synthetic_run(tmp_path, esd_scale=(0.1, 0.1), sidewall=5.0)
    figures, *_ = post.measure(str(tmp_path))
    assert figures["esd_cond_ua"] == pytest.approx(5.0, rel=1e-3)


# MISSING OR GARBLED INPUT

def test_missing_folder_fails(tmp_path):
    with pytest.raises(post.DataError):
        post.measure(str(tmp_path / "absent"))


def test_garbled_row_fails(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "compression_level_3.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.DataError):
        post.measure(str(tmp_path))


def test_missing_column_fails(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "compression_level_10.dat"
    lines = [line.split() for line in path.read_text().splitlines()]
    drop = lines[0].index("ig_2")
    path.write_text("\n".join(" ".join(x for i, x in enumerate(row) if i != drop) for row in lines) + "\n")
    with pytest.raises(post.DataError):
        post.measure(str(tmp_path))


def test_partial_period_fails():
    t = window()[:-7]
    with pytest.raises(post.DataError):
        post.mean_over_periods(t, np.ones_like(t), F0)


def test_missing_level_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "compression_level_4.dat").unlink()
    with pytest.raises(post.DataError):
        post.measure(str(tmp_path))


def test_script_exits_non_zero_on_empty_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "p1db_dbm" not in result.stdout


def test_script_prints_figures(tmp_path):
    synthetic_run(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode == 0
    assert "p1db_dbm = " in result.stdout and "esd_cond_ua = " in result.stdout
