#!/usr/bin/env python3
"""The mode change at 2 GHz: TXEN, the arms' gate lines, the tone's amplitude at TX and RX, and
the selected path's loss settling to within 0.1 dB, from one run of the mode_change bench.

    plot_mode_change.py OUT.png CORNER=RUN

RUN is the run folder OUT/spec/mode_change/CORNER with its mode_change.dat. The amplitudes,
edges and settling times are those of benches/mode_change_post.py (period_amplitudes, edges,
analyse), so the marked points are the figures that the mode_change row judges."""
import argparse
from pathlib import Path

import numpy as np

import plotlib

post = plotlib.bench_module("mode_change_post")


VG_COLUMN = "v(xdut.vg)"


def load(folder):
    """The bench's waveform columns, read by the bench's own reader, and VG_ON beside them."""
    path = Path(folder) / "mode_change.dat"
    if not path.is_file():
        raise plotlib.PlotError(f"{path}: no such file")
    columns = post.read_columns(str(path))
    columns[VG_COLUMN] = read_gate_supply(path, len(columns["time"]))
    return columns


def read_gate_supply(path, rows):
    """The VG_ON column of mode_change.dat (the bench's reader keeps only the port columns)."""
    with open(path) as handle:
        header = handle.readline().split()
    if VG_COLUMN not in header:
        raise plotlib.PlotError(f"{path}: no column {VG_COLUMN}")
    try:
        vg = np.loadtxt(path, skiprows=1, usecols=header.index(VG_COLUMN), ndmin=1)
    except ValueError as error:
        raise plotlib.PlotError(f"{path}: {error}") from error
    if len(vg) != rows or not np.all(np.isfinite(vg)):
        raise plotlib.PlotError(f"{path}: {VG_COLUMN} has {len(vg)} rows or values that are not finite")
    return vg


def traces(columns):
    """Per RF period: start time, tone amplitude at TX and RX (V) and the loss of each path (dB);
    the TXEN edges; and for each edge the time at which the selected path's loss is settled."""
    time = columns["time"]
    starts, source = post.period_amplitudes(time, columns["v(src)"])
    _, tx = post.period_amplitudes(time, columns["v(tx)"])
    _, rx = post.period_amplitudes(time, columns["v(rx)"])
    results = post.analyse(columns)
    found = post.edges(time, columns["v(txen)"])
    if len(found) != len(results):
        raise plotlib.PlotError("edges and settling results do not pair")
    available = source / 2
    loss = {"tx": 20 * np.log10(available / tx), "rx": 20 * np.log10(available / rx)}
    marks = []
    for (t_edge, rising), result in zip(found, results):
        if result["mode"] != ("tx" if rising else "rx"):
            raise plotlib.PlotError("edge direction and mode disagree")
        marks.append(dict(mode=result["mode"], t_edge=t_edge, t_settled=t_edge + result["settle_us"] * 1e-6,
                          settle_us=result["settle_us"], final_db=result["loss_db"]))
    tone_dbm = 10 * np.log10(np.mean(available) ** 2 / (2 * 50) / 1e-3)
    return dict(starts=starts, tx=tx, rx=rx, loss=loss, marks=marks, tone_dbm=tone_dbm)


def slowest(marks):
    """The edge with the longest settling time."""
    if not marks:
        raise plotlib.PlotError("no edge")
    return max(marks, key=lambda m: m["settle_us"])


def selected_deviation(tr, t_end):
    """The selected path's loss less its settled value, each edge's window in turn (NaN before
    the first edge): time and deviation, dB."""
    starts = tr["starts"]
    deviation = np.full(len(starts), np.nan)
    for k, mark in enumerate(tr["marks"]):
        t_next = tr["marks"][k + 1]["t_edge"] if k + 1 < len(tr["marks"]) else t_end
        window = (starts >= mark["t_edge"]) & (starts < t_next)
        deviation[window] = tr["loss"][mark["mode"]][window] - mark["final_db"]
    return starts, deviation


def plot(columns, tr, condition, folder, sources, out):
    fig, (ax, bx, cx) = plotlib.new_figure(3, 1, sharex=True, gridspec_kw={"height_ratios": [1, 1.1, 1.1]})
    us = 1e6
    time = columns["time"] * us
    ax.plot(time, columns["v(txen)"], color="black", lw=1.0, label="TXEN")
    ax.plot(time, columns["v(xdut.txs)"], color="tab:red", lw=1.0, label="TXS (TX series gates)")
    ax.plot(time, columns["v(xdut.rxs)"], color="tab:blue", lw=1.0, label="RXS (RX series gates)")
    ax.plot(time, columns[VG_COLUMN], color="tab:green", lw=0.9, ls="--", label="VG_ON")
    ax.set_ylabel("V")
    ax.set_ylim(-0.2, 2.7)
    ax.legend(fontsize=7, loc="upper center", ncol=4)

    starts = tr["starts"] * us
    bx.plot(starts, 1e3 * tr["tx"], color="tab:red", lw=1.0, label="TX port")
    bx.plot(starts, 1e3 * tr["rx"], color="tab:blue", lw=1.0, label="RX port")
    bx.set_ylabel("amplitude (mV)")
    bx.legend(fontsize=7, loc="center right")

    t, deviation = selected_deviation(tr, columns["time"][-1])
    cx.plot(t * us, np.clip(deviation, -0.45, 0.95), color="0.2", lw=1.0, label="selected path")
    cx.axhspan(-post.SETTLE_DB, post.SETTLE_DB, color="tab:green", alpha=0.2, lw=0,
               label=f"within {post.SETTLE_DB} dB")
    for mark in tr["marks"]:
        colour = "tab:red" if mark["mode"] == "tx" else "tab:blue"
        for axis in (ax, bx, cx):
            axis.axvline(mark["t_edge"] * us, color="0.6", lw=0.6, ls=":")
        cx.plot([mark["t_settled"] * us], [0], "D", ms=7, mfc="none", mew=1.4, color=colour)
        cx.annotate(f"to {mark['mode'].upper()}: {1e3 * mark['settle_us']:.0f} ns", (mark["t_settled"] * us, 0),
                    textcoords="offset points", xytext=(8, 8), fontsize=8, color=colour)
    cx.set_ylim(-0.5, 1.0)
    cx.set_ylabel("loss - settled (dB)")
    cx.set_xlabel("time (us)")
    cx.legend(fontsize=7, loc="upper right")
    for axis in (ax, bx, cx):
        axis.grid(True, lw=0.4, alpha=0.5)
    worst = slowest(tr["marks"])
    fig.suptitle(f"siatra mode change at 2 GHz, {condition}: loss within 0.1 dB {1e3 * worst['settle_us']:.0f} ns "
                 f"after the TXEN edge (to {worst['mode'].upper()})", fontsize=10)
    note = (f"Bench mode_change (transient, {tr['tone_dbm']:.0f} dBm available at ANT, trim at 25 C); "
            f"{plotlib.sources_note(sources)}. Amplitudes per RF period "
            f"and settling points (diamonds) by benches/mode_change_post.py; the loss is clipped to the axis. "
            f"Run {plotlib.relative(folder)}.")
    lines = plotlib.footnote(fig, note)
    return plotlib.save(fig, out, lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("run", help="CORNER=RUN_FOLDER")
    args = parser.parse_args()
    (corner, folder), = plotlib.corner_runs([args.run]).items()
    condition = plotlib.run_condition(folder, corner)
    plotlib.require_extracted(folder)
    sources = plotlib.cell_sources(folder)
    columns = load(folder)
    tr = traces(columns)
    size = plot(columns, tr, condition, folder, sources, args.out)
    for mark in tr["marks"]:
        print(f"{corner}: to {mark['mode']}: edge {mark['t_edge'] * 1e6:.4f} us, "
              f"t_settle_us = {mark['settle_us']:.4f}, "
              f"loss {mark['final_db']:.3f} dB")
    print(f"{args.out}: {size} bytes")


if __name__ == "__main__":
    plotlib.main_guard(main)
