#!/usr/bin/env python3
"""Insertion loss, isolation and return loss from 0.5 to 3 GHz at the trimmed code, TX mode, one
line per corner, from the model of errors; the extracted core's 2 GHz points from the rf bench.

    plot_model_rf.py OUT.png --curves CURVES.csv [...] --codes CODES.csv [--rf CORNER=RUN ...]

CURVES.csv: corner,mode,code,freq_hz,il_db,iso_db,rl_ant_db,rl_tx_db,rl_rx_db,nf_db (the model's
curves; several files are joined). CODES.csv: corner,code (the trimmed code of each corner).
RUN: the rf bench's run folder OUT/spec/rf/CORNER, whose run.log holds il_db, iso_db, rl_db
(ANT), and the code its trim found, which must be the model's code."""
import argparse
import csv
import math
from pathlib import Path

import numpy as np

import plotlib

CURVE_COLUMNS = ["corner", "mode", "code", "freq_hz", "il_db", "iso_db", "rl_ant_db", "rl_tx_db", "rl_rx_db", "nf_db"]
CODE_COLUMNS = ["corner", "code"]
VALUES = CURVE_COLUMNS[4:]
CODES = range(16)
F_LOW, F_HIGH, F_MARK = 0.5e9, 3e9, 2e9


def read_csv(path, columns):
    """Rows of a CSV whose header is exactly columns."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise plotlib.PlotError(f"{path}: {error}") from error
    rows = [row for row in rows if row and any(cell.strip() for cell in row)]
    if not rows:
        raise plotlib.PlotError(f"{path}: empty")
    header = [cell.strip() for cell in rows[0]]
    if header != columns:
        raise plotlib.PlotError(f"{path}: header {','.join(header)}, not {','.join(columns)}")
    body = rows[1:]
    if not body:
        raise plotlib.PlotError(f"{path}: no data rows")
    for number, row in enumerate(body, start=2):
        if len(row) != len(columns):
            raise plotlib.PlotError(f"{path}:{number}: {len(row)} fields, not {len(columns)}")
    return [dict(zip(columns, (cell.strip() for cell in row))) for row in body]


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise plotlib.PlotError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise plotlib.PlotError(f"{where}: {text!r} is not finite")
    return value


def code_value(text, where):
    if not text.isdigit() or int(text) not in CODES:
        raise plotlib.PlotError(f"{where}: code {text!r} is not 0..15")
    return int(text)


def read_curves(paths):
    """The model's curves: {(corner, mode, code): {column: array over rising frequency}}."""
    points = {}
    for path in paths:
        rows = read_csv(path, CURVE_COLUMNS)
        for number_, row in enumerate(rows, start=2):
            where = f"{path}:{number_}"
            if not row["corner"]:
                raise plotlib.PlotError(f"{where}: no corner")
            if row["mode"] not in ("tx", "rx"):
                raise plotlib.PlotError(f"{where}: mode {row['mode']!r} is not tx or rx")
            key = (row["corner"], row["mode"], code_value(row["code"], where))
            freq = number(row["freq_hz"], where)
            if freq <= 0:
                raise plotlib.PlotError(f"{where}: frequency {freq} is not positive")
            values = points.setdefault(key, {})
            if freq in values:
                raise plotlib.PlotError(f"{where}: {key} at {freq} Hz given twice")
            values[freq] = [number(row[name], where) for name in VALUES]
    curves = {}
    for key, values in points.items():
        freqs = sorted(values)
        table = np.array([values[f] for f in freqs])
        curves[key] = {"freq_hz": np.array(freqs), **{name: table[:, k] for k, name in enumerate(VALUES)}}
    return curves


def read_trim_codes(path):
    """The trimmed code of each corner, each corner once."""
    rows = read_csv(path, CODE_COLUMNS)
    codes = {}
    for number_, row in enumerate(rows, start=2):
        where = f"{path}:{number_}"
        if not row["corner"]:
            raise plotlib.PlotError(f"{where}: no corner")
        if row["corner"] in codes:
            raise plotlib.PlotError(f"{where}: corner {row['corner']} given twice")
        codes[row["corner"]] = code_value(row["code"], where)
    return codes


def trimmed_curve(curves, corner, code, mode="tx"):
    """One corner's curve at its code, which must span F_LOW to F_HIGH."""
    key = (corner, mode, code)
    if key not in curves:
        raise plotlib.PlotError(f"no model curve for {corner}, {mode} mode, code {code}")
    curve = curves[key]
    freq = curve["freq_hz"]
    if len(freq) < 2 or freq[0] > F_LOW * (1 + 1e-6) or freq[-1] < F_HIGH * (1 - 1e-6):
        raise plotlib.PlotError(f"model curve for {key} spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                                f"not {F_LOW:.3g} to {F_HIGH:.3g}")
    return curve


def at_frequency(curve, name, freq=F_MARK):
    return float(np.interp(freq, curve["freq_hz"], curve[name]))


def extracted_points(folder):
    """The rf bench's 2 GHz figures and trimmed code from one run."""
    log = Path(folder) / "run.log"
    point = {name: plotlib.figure(log, name) for name in ("il_db", "iso_db", "rl_db")}
    code = plotlib.figure(log, "code")
    if code != int(code) or int(code) not in CODES:
        raise plotlib.PlotError(f"{log}: code {code} is not 0..15")
    point["code"] = int(code)
    return point


def largest_il_error(curves, points):
    """Corner and model-minus-extracted insertion loss at 2 GHz (dB) of the largest magnitude."""
    if not points:
        raise plotlib.PlotError("no extracted point")
    errors = {corner: at_frequency(curves[corner], "il_db") - point["il_db"] for corner, point in points.items()}
    corner = max(errors, key=lambda key: abs(errors[key]))
    return corner, errors[corner]


def plot(curves, codes, points, conditions, sources_paths, folders, out):
    fig, (ax, bx, cx) = plotlib.new_figure(1, 3)
    for corner, curve in curves.items():
        colour = plotlib.COLOURS.get(corner)
        ghz = curve["freq_hz"] / 1e9
        label = f"{corner}, code {codes[corner]}"
        ax.plot(ghz, curve["il_db"], color=colour, lw=1.3, label=label)
        bx.plot(ghz, curve["iso_db"], color=colour, lw=1.3, label=label)
        cx.plot(ghz, curve["rl_ant_db"], color=colour, lw=1.3, label=f"{corner} ANT")
        cx.plot(ghz, curve["rl_tx_db"], color=colour, lw=1.0, ls="--", label=f"{corner} TX")
        if corner in points:
            point = points[corner]
            for axis, name in ((ax, "il_db"), (bx, "iso_db"), (cx, "rl_db")):
                axis.plot([F_MARK / 1e9], [point[name]], "D", ms=6, mfc="none", mew=1.3, color=colour)
    ax.set_title("insertion loss ANT to TX", fontsize=9)
    ax.set_ylabel("dB")
    bx.set_title("isolation ANT to RX", fontsize=9)
    cx.set_title("return loss: ANT solid, TX dashed", fontsize=9)
    ax.legend(fontsize=6.5, loc="best")
    cx.legend(fontsize=6, loc="best", ncol=2)
    for axis in (ax, bx, cx):
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(F_LOW / 1e9, F_HIGH / 1e9)
        axis.grid(True, lw=0.4, alpha=0.5)
    title = "siatra in TX mode at the trimmed code: model of errors (lines)"
    if points:
        corner, error = largest_il_error(curves, points)
        title += (f", extracted core at 2 GHz (diamonds)\ninsertion loss, model less extracted: "
                  f"{error:+.3f} dB at worst ({corner})")
    fig.suptitle(title, fontsize=9.5)
    note = ("Lines: the model of errors (" + ", ".join(plotlib.relative(p) for p in sources_paths) +
            "), noise figure set equal to the loss. ")
    if points:
        note += ("Diamonds: extracted core (siatra_core, Magic extraction) at 2 GHz, bench rf (ac, trim at 25 C), "
                 + ", ".join(conditions[c] for c in points) + ". " + plotlib.runs_note(folders) + ".")
    else:
        note += "No extracted point given."
    lines = plotlib.footnote(fig, note)
    return plotlib.save(fig, out, lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--curves", nargs="+", required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--rf", nargs="*", default=[], help="CORNER=RUN_FOLDER of the rf bench")
    args = parser.parse_args()
    all_curves = read_curves(args.curves)
    codes = read_trim_codes(args.codes)
    curves = {corner: trimmed_curve(all_curves, corner, code) for corner, code in codes.items()}
    folders = plotlib.corner_runs(args.rf) if args.rf else {}
    points, conditions = {}, {}
    for corner, folder in folders.items():
        if corner not in codes:
            raise plotlib.PlotError(f"an rf run for {corner}, which has no trimmed code")
        conditions[corner] = plotlib.run_condition(folder, corner)
        plotlib.require_extracted(folder)
        points[corner] = extracted_points(folder)
        if points[corner]["code"] != codes[corner]:
            raise plotlib.PlotError(f"{corner}: the rf run trimmed to code {points[corner]['code']}, "
                                    f"the model's code is {codes[corner]}")
    size = plot(curves, codes, points, conditions, args.curves + [args.codes], folders, args.out)
    for corner, curve in curves.items():
        line = (f"{corner}: code {codes[corner]}, model at 2 GHz: il {at_frequency(curve, 'il_db'):.3f} dB, "
                f"iso {at_frequency(curve, 'iso_db'):.2f} dB, rl ant {at_frequency(curve, 'rl_ant_db'):.2f} dB")
        if corner in points:
            p = points[corner]
            line += f"; extracted: il {p['il_db']:.3f} dB, iso {p['iso_db']:.2f} dB, rl {p['rl_db']:.2f} dB"
        print(line)
    print(f"{args.out}: {size} bytes")


if __name__ == "__main__":
    plotlib.main_guard(main)
