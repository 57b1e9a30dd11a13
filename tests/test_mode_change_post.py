import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mode_change_post as post  # noqa: E402

F = 2e9
STEP = 25e-12
EDGE_TX = 0.05e-6
EDGE_RX = 1.05e-6
END = 2.05e-6
ON_GAIN = 0.9          # 0.915 dB loss when settled
OFF_GAIN = 0.01
START = 0.9            # fraction of the gain missing at the edge


def settle_expected(tau):
    """Time for 1 - START exp(-t/tau) to come within 0.1 dB of 1."""
    return tau * math.log(START / (1 - 10 ** (-0.1 / 20)))


def gain(time, t_on, t_off, tau):
    """On from t_on with an exponential approach, off from t_off."""
    rising = ON_GAIN * (1 - START * np.exp(-(time - t_on) / tau))
    value = np.where(time >= t_on, rising, OFF_GAIN)
    return np.where(time >= t_off, OFF_GAIN, value)


def columns(tau_tx, tau_rx, tx_first=True, lines=None):
    time = np.arange(0, END, STEP)
    tone = np.sin(2 * np.pi * F * time)
    first, second = (EDGE_TX, EDGE_RX)
    if tx_first:
        g_tx = gain(time, first, second, tau_tx)
        g_rx = np.where(time < first, ON_GAIN, gain(time, second, END * 2, tau_rx))
        txen = np.where((time >= first) & (time < second), 1.8, 0.0)
    else:
        g_rx = gain(time, first, second, tau_rx)
        g_tx = np.where(time < first, ON_GAIN, gain(time, second, END * 2, tau_tx))
        txen = np.where((time >= first) & (time < second), 0.0, 1.8)
    txs, rxs = lines if lines is not None else (txen, 1.8 - txen)
    return {"time": time, "v(src)": 0.4 * tone, "v(tx)": 0.2 * g_tx * np.sin(2 * np.pi * F * time + 0.3),
            "v(rx)": 0.2 * g_rx * np.sin(2 * np.pi * F * time - 0.7), "v(txen)": txen,
            "v(xdut.txs)": txs, "v(xdut.rxs)": rxs}


def write(path, cols, names=post.COLUMNS):
    data = np.column_stack([cols[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def test_known_settling_times():
    results = post.analyse(columns(0.10e-6, 0.05e-6))
    assert [r["mode"] for r in results] == ["tx", "rx"]
    assert results[0]["settle_us"] == pytest.approx(settle_expected(0.10e-6) * 1e6, abs=0.005)
    assert results[1]["settle_us"] == pytest.approx(settle_expected(0.05e-6) * 1e6, abs=0.005)
    assert results[0]["loss_db"] == pytest.approx(-20 * math.log10(ON_GAIN), abs=0.01)


def test_unequal_times_other_order():
    results = post.analyse(columns(0.05e-6, 0.10e-6))
    assert results[0]["settle_us"] == pytest.approx(settle_expected(0.05e-6) * 1e6, abs=0.005)
    assert results[1]["settle_us"] == pytest.approx(settle_expected(0.10e-6) * 1e6, abs=0.005)


def test_edge_of_the_other_sign_selects_rx():
    results = post.analyse(columns(0.10e-6, 0.05e-6, tx_first=False))
    assert [r["mode"] for r in results] == ["rx", "tx"]
    assert results[0]["settle_us"] == pytest.approx(settle_expected(0.05e-6) * 1e6, abs=0.005)
    assert results[1]["settle_us"] == pytest.approx(settle_expected(0.10e-6) * 1e6, abs=0.005)


def test_overlap_and_leak():
    time = np.arange(0, END, STEP)
    # TXS rises 10 ns after the first edge, RXS falls 30 ns after it: 20 ns together
    txs = np.where((time >= EDGE_TX + 10e-9) & (time < EDGE_RX), 1.8, 0.0)
    rxs = np.where((time >= EDGE_TX + 30e-9) & (time < EDGE_RX + 40e-9), 0.0, 1.8)
    results = post.analyse(columns(0.10e-6, 0.05e-6, lines=(txs, rxs)))
    assert results[0]["overlap_ns"] == pytest.approx(20, abs=0.1)
    assert results[1]["overlap_ns"] == pytest.approx(0, abs=0.1)
    # settled TX mode: TX at ON_GAIN and RX at OFF_GAIN, so TX to RX is the product
    expected = 20 * math.log10(ON_GAIN * OFF_GAIN) - 20 * math.log10(ON_GAIN)
    assert results[0]["leak_dbc"] == pytest.approx(expected, abs=0.05)


def test_period_amplitude_of_a_known_tone():
    time = np.linspace(0, 10e-9, 401)
    starts, amplitude = post.period_amplitudes(time, 0.3 * np.sin(2 * np.pi * F * time + 1.0))
    assert len(starts) == 20
    assert amplitude == pytest.approx(0.3, rel=0.01)


def test_not_settled_at_the_end_fails():
    with pytest.raises(post.DataError):
        post.analyse(columns(0.4e-6, 0.05e-6))


def test_missing_column_fails(tmp_path):
    names = [n for n in post.COLUMNS if n != "v(rx)"]
    write(tmp_path / "mode_change.dat", columns(0.1e-6, 0.05e-6), names)
    with pytest.raises(post.DataError):
        post.read_columns(tmp_path / "mode_change.dat")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "mode_change.dat"
    write(path, columns(0.1e-6, 0.05e-6))
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(post.DataError):
        post.read_columns(path)


def test_no_edge_fails():
    cols = columns(0.1e-6, 0.05e-6)
    cols["v(txen)"] = np.zeros_like(cols["time"])
    with pytest.raises(post.DataError):
        post.analyse(cols)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mode_change_post.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_script_prints_both_edges(tmp_path):
    write(tmp_path / "mode_change.dat", columns(0.10e-6, 0.05e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    settle = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.startswith("t_settle_us =")]
    assert settle == pytest.approx([settle_expected(0.10e-6) * 1e6, settle_expected(0.05e-6) * 1e6],
                                   abs=0.005)


def test_script_fails_without_data(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_settle_us" not in result.stdout


def test_script_fails_on_empty_file(tmp_path):
    (tmp_path / "mode_change.dat").write_text("")
    result = run_script(tmp_path)
    assert result.returncode != 0
