#!/usr/bin/env python3
"""Output power against available input power at 2 GHz, TX mode, through 1 dB compression,
from the compression bench's runs (one per corner) on the extracted core.

    plot_compression.py OUT.png tt=RUN ss_hot=RUN ff_hot=RUN

RUN is a run folder that signoff leaves, OUT/spec/compression/CORNER. Each level's input and
output power, the small-signal gain and the 1 dB point are those of benches/compression_post.py
(measure and p1db), so the marked point is the figure that the input_p1db row judges."""
import argparse

import numpy as np

import plotlib

post = plotlib.bench_module("compression_post")


def compression_curve(folder):
    """Input and output power at each level (dBm), small-signal gain (dB, negative for a loss),
    the input 1 dB point (dBm) and the output power there."""
    figures, pin, pout, limiter, _ = post.measure(str(folder), terminals=False)
    _, gain_ss, _, reached = post.p1db(pin, pout)
    if not reached:
        raise plotlib.PlotError(f"{folder}: no 1 dB compression")
    point = figures["p1db_dbm"]
    return dict(pin=np.asarray(pin), pout=np.asarray(pout), gain_ss=gain_ss,
                p1db=point, pout_p1db=point + gain_ss - 1.0, limiter=limiter)


def lowest(points):
    """Corner and value of the lowest input 1 dB point."""
    if not points:
        raise plotlib.PlotError("no corner to compare")
    corner = min(points, key=lambda key: points[key])
    return corner, points[corner]


def plot(curves, conditions, sources, folders, out):
    fig, (ax, bx) = plotlib.new_figure(1, 2, gridspec_kw={"width_ratios": [1.15, 1]})
    span = np.array([min(c["pin"][0] for c in curves.values()), max(c["pin"][-1] for c in curves.values())])
    for corner, c in curves.items():
        colour = plotlib.COLOURS.get(corner)
        ax.plot(c["pin"], c["pout"], "o-", ms=2.5, lw=1.2, color=colour,
                label=f"{conditions[corner]}: loss {-c['gain_ss']:.2f} dB")
        ax.plot(span, span + c["gain_ss"], "--", lw=0.7, color=colour)
        ax.plot([c["p1db"]], [c["pout_p1db"]], "D", ms=7, mfc="none", mew=1.3, color=colour)
        gain = c["pout"] - c["pin"]
        bx.plot(c["pin"], gain, "o-", ms=2.5, lw=1.2, color=colour, label=f"{corner}: P1dB {c['p1db']:+.1f} dBm")
        bx.axhline(c["gain_ss"] - 1.0, ls=":", lw=0.7, color=colour)
        bx.plot([c["p1db"]], [c["gain_ss"] - 1.0], "D", ms=7, mfc="none", mew=1.3, color=colour)
    corner, value = lowest({k: c["p1db"] for k, c in curves.items()})
    fig.suptitle(f"siatra TX to ANT at 2 GHz, TX mode: lowest input 1 dB point {value:+.2f} dBm ({corner})",
                 fontsize=10)
    ax.set_title("output power; dashed: 1:1 less the small-signal loss", fontsize=8.5)
    ax.set_xlabel("available input power at TX (dBm)")
    ax.set_ylabel("output power into 50 ohm at ANT (dBm)")
    ax.legend(fontsize=7, loc="upper left")
    bx.set_title("gain; dotted: 1 dB below the small-signal gain", fontsize=8.5)
    bx.set_xlabel("available input power at TX (dBm)")
    bx.set_ylabel("gain TX to ANT (dB)")
    bx.set_xlim(max(span[0], 10), span[1] + 0.5)
    low = min(c["gain_ss"] for c in curves.values()) - 1.0
    top_c = min(float(np.min(c["pout"] - c["pin"])) for c in curves.values())
    bx.set_ylim(min(low, top_c) - 0.3, max(c["gain_ss"] for c in curves.values()) + 0.3)
    bx.legend(fontsize=7, loc="lower left")
    for axis in (ax, bx):
        axis.grid(True, lw=0.4, alpha=0.5)
    limiters = sorted({c["limiter"] for c in curves.values()})
    kinds = "; ".join(sorted({plotlib.sources_note(one) for one in sources.values()}))
    note = (f"Extracted core: {kinds} (the core is Magic's extraction with straps and kit junctions); "
            f"bench compression (transient, trim at 25 C, then the corner); diamonds: input 1 dB points as "
            f"benches/compression_post.py finds them; the first compressed level conducts most in the "
            f"{', '.join(limiters)}. {plotlib.runs_note(folders)}.")
    lines = plotlib.footnote(fig, note)
    return plotlib.save(fig, out, lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+", help="CORNER=RUN_FOLDER")
    args = parser.parse_args()
    folders = plotlib.corner_runs(args.runs)
    curves, conditions, sources = {}, {}, {}
    for corner, folder in folders.items():
        conditions[corner] = plotlib.run_condition(folder, corner)
        plotlib.require_extracted(folder)
        sources[corner] = plotlib.cell_sources(folder)
        curves[corner] = compression_curve(folder)
    size = plot(curves, conditions, sources, folders, args.out)
    for corner, c in curves.items():
        print(f"{corner}: p1db_dbm = {c['p1db']:.3f}, small-signal loss {-c['gain_ss']:.3f} dB")
    print(f"{args.out}: {size} bytes")


if __name__ == "__main__":
    plotlib.main_guard(main)
