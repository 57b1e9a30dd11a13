#!/usr/bin/env python3
"""Mode-change figures from the port waveforms that benches/mode_change.sp writes."""
import math
import os
import sys

import numpy as np

F_RF = 2e9
SAMPLES = 40             # per RF period, after resampling
SETTLE_DB = 0.1
FINAL_PERIODS = 200      # 0.1 us at 2 GHz
GATE_ON_V = 0.3
COLUMNS = ("time", "v(src)", "v(tx)", "v(rx)", "v(txen)", "v(xdut.txs)", "v(xdut.rxs)")


class DataError(Exception):
    pass


def read_columns(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2 * SAMPLES:
        raise DataError(f"{path}: too few or ragged rows")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def period_amplitudes(time, value, f_rf=F_RF):
    """Fundamental amplitude over each whole RF period, one-bin DFT."""
    period = 1 / f_rf
    count = int(math.floor((time[-1] - time[0]) / period))
    if count < 1:
        raise DataError("shorter than one RF period")
    grid = time[0] + np.arange(count * SAMPLES) * (period / SAMPLES)
    resampled = np.interp(grid, time, value).reshape(count, SAMPLES)
    phase = np.exp(-2j * np.pi * np.arange(SAMPLES) / SAMPLES)
    amplitude = 2 / SAMPLES * np.abs(resampled @ phase)
    starts = grid[::SAMPLES]
    return starts, amplitude


def edges(time, txen):
    """Crossings of TXEN through half its swing, as (time, rising)."""
    low, high = np.min(txen), np.max(txen)
    if high - low < 0.5:
        raise DataError("TXEN never switches")
    half = (low + high) / 2
    above = txen > half
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[k] + (half - txen[k]) * (time[k + 1] - time[k]) / (txen[k + 1] - txen[k])
        found.append((t, bool(above[k + 1])))
    return found


def settle_time(starts, loss_db, t_edge, t_end):
    """Time from the edge until the loss stays within SETTLE_DB of its final value."""
    window = (starts >= t_edge) & (starts + 1 / F_RF <= t_end)
    t_win, l_win = starts[window], loss_db[window]
    if len(l_win) < 2 * FINAL_PERIODS:
        raise DataError("edge window shorter than twice the final average")
    final = np.mean(l_win[-FINAL_PERIODS:])
    outside = np.nonzero(np.abs(l_win - final) > SETTLE_DB)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last >= len(l_win) - FINAL_PERIODS:
        raise DataError("loss still moving at the end of the edge window")
    return t_win[last] + 1 / F_RF - t_edge, final


def overlap_time(time, a, b, t_start, t_end, level=GATE_ON_V):
    """Time that both lines are above the level together, between two times."""
    grid = np.linspace(t_start, t_end, 200001)
    both = (np.interp(grid, time, a) > level) & (np.interp(grid, time, b) > level)
    return float(np.count_nonzero(both)) * (grid[1] - grid[0])


def analyse(columns):
    time = columns["time"]
    starts, source = period_amplitudes(time, columns["v(src)"])
    _, tx = period_amplitudes(time, columns["v(tx)"])
    _, rx = period_amplitudes(time, columns["v(rx)"])
    if np.any(source <= 0) or np.any(tx <= 0) or np.any(rx <= 0):
        raise DataError("no tone at a port")
    available = source / 2
    loss = {True: 20 * np.log10(available / tx), False: 20 * np.log10(available / rx)}
    found = edges(time, columns["v(txen)"])
    if not found:
        raise DataError("no TXEN edge")
    results = []
    for k, (t_edge, rising) in enumerate(found):
        t_end = found[k + 1][0] if k + 1 < len(found) else time[-1]
        settle, final = settle_time(starts, loss[rising], t_edge, t_end)
        overlap = overlap_time(time, columns["v(xdut.txs)"], columns["v(xdut.rxs)"],
                               t_edge, min(t_end, t_edge + 1e-6))
        window = (starts >= t_edge) & (starts < min(t_edge + 1e-6, t_end - 2 / F_RF))
        # TX to RX through ANT, from the two path gains, against the selected path when settled
        coupling = tx[window] * rx[window] / available[window] ** 2
        leak = 10 * np.log10(np.max(coupling)) * 2 + final
        results.append(dict(mode="tx" if rising else "rx", settle_us=settle * 1e6,
                            loss_db=final, overlap_ns=overlap * 1e9, leak_dbc=leak))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    results = analyse(read_columns(os.path.join(folder, "mode_change.dat")))
    if len(results) != 2 or [r["mode"] for r in results] != ["tx", "rx"]:
        raise DataError("expected one edge to TX mode, then one to RX mode")
    for result in results:
        print(f"t_settle_us = {result['settle_us']:.4f}")
    for result in results:
        print(f"t_overlap_ns = {result['overlap_ns']:.3f}")
    for result in results:
        print(f"rx_leak_dbc = {result['leak_dbc']:.2f}")
    for result in results:
        print(f"loss_{result['mode']}_db = {result['loss_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError) as error:
        print(f"mode_change_post: {error}", file=sys.stderr)
        sys.exit(1)
