#!/usr/bin/env python3
"""VG_ON against code, through dac4 and gbias_buf, from the vg_code bench's runs (one per corner),
with the ideal line 1.2 V + 40 mV a code.

    plot_vg_code.py OUT.png tt=RUN ss_cold=RUN ff_hot=RUN

RUN is the run folder OUT/spec/vg_code/CORNER; its run.log holds vg_code0_v ... vg_code15_v."""
import argparse
import re
from pathlib import Path

import numpy as np

import plotlib

CODES = 16
VG0_V = 1.2
STEP_V = 0.04


def ideal(codes):
    return VG0_V + STEP_V * np.asarray(codes, float)


def read_codes(log):
    """VG_ON at codes 0 to 15 from a run log, each printed once as 'vg_codeN_v = value'."""
    text = plotlib.read_text(log)
    found = {}
    for match in re.finditer(r"^\s*vg_code(\d+)_v\s*=", text, re.M):
        code = int(match.group(1))
        if code >= CODES:
            raise plotlib.PlotError(f"{log}: code {code} out of 0..{CODES - 1}")
        found[code] = plotlib.figure(log, f"vg_code{code}_v")
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise plotlib.PlotError(f"{log}: no VG_ON for code {', '.join(map(str, missing))}")
    return np.array([found[code] for code in range(CODES)])


def worst_error(vg):
    """Code and error (mV) of the largest distance from the ideal line."""
    error = 1e3 * (np.asarray(vg) - ideal(np.arange(len(vg))))
    code = int(np.argmax(np.abs(error)))
    return code, float(error[code])


def plot(curves, steps, conditions, folders, sources, out):
    fig, (ax, bx) = plotlib.new_figure(1, 2)
    codes = np.arange(CODES)
    ax.plot(codes, ideal(codes), "--", color="0.5", lw=1.0, label="ideal 1.2 V + 40 mV a code")
    for corner, vg in curves.items():
        colour = plotlib.COLOURS.get(corner)
        ax.plot(codes, vg, "o", ms=3.5, color=colour, label=conditions[corner])
        error = 1e3 * (vg - ideal(codes))
        code, worst = worst_error(vg)
        bx.plot(codes, error, "o-", ms=3, lw=1.0, color=colour,
                label=f"{corner}: largest step error {steps[corner]:.3f} mV")
        bx.plot([code], [worst], "D", ms=7, mfc="none", mew=1.3, color=colour)
    ax.set_xlabel("code")
    ax.set_ylabel("VG_ON (V)")
    ax.set_title("VG_ON", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    bx.axhline(0, color="0.5", lw=0.8, ls="--")
    bx.set_xlabel("code")
    bx.set_ylabel("VG_ON - ideal (mV)")
    bx.set_title("distance from the ideal line; diamond: largest", fontsize=9)
    bx.legend(fontsize=7, loc="best")
    for axis in (ax, bx):
        axis.set_xticks(range(0, CODES, 3))
        axis.grid(True, lw=0.4, alpha=0.5)
    fig.suptitle("siatra gate bias: VG_ON against code (dac4 and gbias_buf, VREF 1.2 V, IBIAS 1 uA)", fontsize=10)
    kinds = {plotlib.sources_note(s) for s in sources.values()}
    note = (f"{'; '.join(sorted(kinds))}; bench vg_code (operating point at each code, "
            f"at the corner's temperature); step error: the bench's step_err_mv, the largest distance of a step "
            f"from 40 mV. "
            f"{plotlib.runs_note(folders)}.")
    lines = plotlib.footnote(fig, note)
    return plotlib.save(fig, out, lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+", help="CORNER=RUN_FOLDER")
    args = parser.parse_args()
    folders = plotlib.corner_runs(args.runs)
    curves, steps, conditions, sources = {}, {}, {}, {}
    for corner, folder in folders.items():
        conditions[corner] = plotlib.run_condition(folder, corner)
        sources[corner] = plotlib.cell_sources(folder)
        curves[corner] = read_codes(Path(folder) / "run.log")
        steps[corner] = plotlib.figure(Path(folder) / "run.log", "step_err_mv")
    size = plot(curves, steps, conditions, folders, sources, args.out)
    for corner, vg in curves.items():
        code, worst = worst_error(vg)
        print(f"{corner}: VG_ON {vg[0]:.4f} to {vg[-1]:.4f} V, largest distance from the ideal line "
              f"{worst:+.2f} mV at code {code}, step_err_mv = {steps[corner]:.4f}")
    print(f"{args.out}: {size} bytes")


if __name__ == "__main__":
    plotlib.main_guard(main)
