#!/usr/bin/env python3
"""Trim yield under mismatch from the model of errors: the landing code of each part and its
replica on-resistance error after the 25 C search, with the +-10% window.

    plot_trim_yield.py OUT.png YIELD.csv

YIELD.csv: part,landing_code,replica_err_pct, one row a part; a line "yield_pct = X" may follow
the rows (the model's summary), and must then agree with the rows."""
import argparse
import re

import numpy as np

import plotlib

COLUMNS = ["part", "landing_code", "replica_err_pct"]
WINDOW_PCT = 10.0
CODES = 16
SUMMARY = re.compile(rf"^#?\s*yield_pct\s*=\s*({plotlib.NUMBER})\s*$")


def read_yield(path):
    """Landing codes, replica errors (%) and the stated yield (None if the file states none)."""
    lines = [line.strip() for line in plotlib.read_text(path).splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].split(",")]
    if header != COLUMNS:
        raise plotlib.PlotError(f"{path}: header {lines[0]!r}, not {','.join(COLUMNS)}")
    parts, codes, errors, stated = set(), [], [], None
    for number, line in enumerate(lines[1:], start=2):
        summary = SUMMARY.match(line)
        if summary:
            if stated is not None:
                raise plotlib.PlotError(f"{path}:{number}: a second yield_pct line")
            stated = float(summary.group(1))
            continue
        if stated is not None:
            raise plotlib.PlotError(f"{path}:{number}: a row after the yield_pct line")
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(COLUMNS):
            raise plotlib.PlotError(f"{path}:{number}: {line!r} is not part,landing_code,replica_err_pct")
        part, code, error = cells
        if not part or part in parts:
            raise plotlib.PlotError(f"{path}:{number}: part {part!r} empty or given twice")
        parts.add(part)
        if not code.isdigit() or int(code) >= CODES:
            raise plotlib.PlotError(f"{path}:{number}: landing code {code!r} is not 0..{CODES - 1}")
        if not re.fullmatch(plotlib.NUMBER, error):
            raise plotlib.PlotError(f"{path}:{number}: replica error {error!r} is not a number")
        codes.append(int(code))
        errors.append(float(error))
    if not codes:
        raise plotlib.PlotError(f"{path}: no part")
    return np.array(codes), np.array(errors), stated


def yield_pct(errors, window=WINDOW_PCT):
    """Share of parts (%) whose replica error lies within +-window %."""
    errors = np.asarray(errors, float)
    if len(errors) == 0:
        raise plotlib.PlotError("no part")
    return 100.0 * np.count_nonzero(np.abs(errors) <= window) / len(errors)


def check_stated(computed, stated, count):
    """The stated yield must be the rows' yield, to half a part or 0.05 points."""
    if stated is None:
        return
    if abs(stated - computed) > max(50.0 / count, 0.05):
        raise plotlib.PlotError(f"stated yield {stated}% but the rows give {computed:.2f}%")


def plot(codes, errors, value, path, out):
    fig, (ax, bx) = plotlib.new_figure(1, 2)
    counts = np.bincount(codes, minlength=CODES)
    ax.bar(np.arange(CODES), counts, width=0.8, color="tab:blue", zorder=2)
    ax.set_xticks(range(0, CODES, 3))
    ax.set_xlim(-0.7, CODES - 0.3)
    ax.set_xlabel("landing code")
    ax.set_ylabel("parts")
    ax.set_title("landing code of the 25 C search", fontsize=9)
    span = max(WINDOW_PCT * 1.5, float(np.max(np.abs(errors))) * 1.1)
    bins = np.linspace(-span, span, 41)
    bx.hist(errors, bins=bins, color="tab:gray", zorder=2)
    for edge in (-WINDOW_PCT, WINDOW_PCT):
        bx.axvline(edge, color="tab:red", lw=1.2, ls="--", zorder=3)
    bx.axvspan(-WINDOW_PCT, WINDOW_PCT, color="tab:green", alpha=0.12, lw=0, zorder=0,
               label=f"\u00b1{WINDOW_PCT:.0f}% window")
    bx.set_xlabel("replica on-resistance error after trim (%)")
    bx.set_ylabel("parts")
    bx.set_title(f"mean {np.mean(errors):+.2f}%, sigma {np.std(errors, ddof=1) if len(errors) > 1 else 0:.2f}%",
                 fontsize=9)
    bx.legend(fontsize=7, loc="upper right")
    for axis in (ax, bx):
        axis.grid(True, lw=0.4, alpha=0.5, axis="y")
    inside = int(np.count_nonzero(np.abs(errors) <= WINDOW_PCT))
    fig.suptitle(f"siatra trim yield under mismatch: {value:.1f}% ({inside} of {len(errors)} parts within "
                 f"\u00b1{WINDOW_PCT:.0f}%), model of errors", fontsize=10)
    note = (f"Model of errors: replica on-resistance after the 25 C binary search (MSB first, as rtl/siatra_trim.sv), "
            f"parts drawn under mismatch; target 0.25 V / IREP; a part is inside when its error is within "
            f"\u00b1{WINDOW_PCT:.0f}%. Parts from {plotlib.relative(path)}.")
    lines = plotlib.footnote(fig, note)
    return plotlib.save(fig, out, lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("yield_csv")
    args = parser.parse_args()
    codes, errors, stated = read_yield(args.yield_csv)
    value = yield_pct(errors)
    check_stated(value, stated, len(errors))
    size = plot(codes, errors, value, args.yield_csv, args.out)
    print(f"yield_pct = {value:.2f} ({len(errors)} parts), landing codes {codes.min()} to {codes.max()}")
    print(f"{args.out}: {size} bytes")


if __name__ == "__main__":
    plotlib.main_guard(main)
