"""Shared parts of the datasheet's plot generators: reading signoff run folders, the
figure size and the footnote that says what made each plot."""
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "siatra.limits.toml"

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100     # 800 x 500 px
MAX_PNG_BYTES = 150_000
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def bench_module(name):
    """A bench's measurement script, imported from benches/ (its functions are reused, not copied)."""
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    return __import__(name)


# RUN FOLDERS
# signoff leaves each run in OUT/spec/BENCH/CORNER: run.sp (first line "* run at CORNER, V, C"),
# cells.spice (each cell, with "* NAME, extracted by the project" above an extracted one),
# run.log (ngspice's output, figures as "name = number"), and the bench's data files.

def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error
    if not text.strip():
        raise PlotError(f"{path}: empty")
    return text


def corner_table(path=LIMITS):
    """The specification's corners: name to (process, vdd, temp)."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from error
    table = {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])}
    if not table:
        raise PlotError(f"{path}: no corner")
    return table


def run_condition(folder, corner, table=None):
    """The run's conditions from run.sp's first line ("* run at PROCESS, V V, T C, ..."), held
    against the corner's process, supply and temperature; the folder must be named for the corner."""
    table = corner_table() if table is None else table
    if corner not in table:
        raise PlotError(f"{corner}: not a corner of the specification")
    if Path(folder).name != corner:
        raise PlotError(f"{folder}: not a run folder of corner {corner}")
    first = read_text(Path(folder) / "run.sp").splitlines()[0]
    match = re.match(rf"\*\s*run at (\w+),\s*({NUMBER}) V,\s*({NUMBER}) C\b(.*)$", first)
    if not match:
        raise PlotError(f"{folder}/run.sp: no corner line")
    process, vdd, temp = table[corner]
    seen = (match.group(1), float(match.group(2)), float(match.group(3)))
    if seen[0] != process or abs(seen[1] - vdd) > 1e-9 or abs(seen[2] - temp) > 1e-9:
        raise PlotError(f"{folder}: run at {seen}, not at {corner} {table[corner]}")
    return f"{corner} ({match.group(2)} V, {match.group(3)} C)"


def cell_sources(folder):
    """Each simulated cell of the run, 'extracted' or 'schematic', from its cells.spice."""
    text = read_text(Path(folder) / "cells.spice")
    extracted = set(re.findall(r"^\*\s*(\w+), extracted by", text, re.M))
    names = re.findall(r"^\.subckt\s+(\w+)", text, re.M | re.I)
    if not names:
        raise PlotError(f"{folder}/cells.spice: no subcircuit")
    return {name: ("extracted" if name in extracted else "schematic") for name in names}


def sources_note(sources):
    """'siatra_core extracted; dac4, gbias_buf schematic' from cell_sources."""
    parts = []
    for kind in ("extracted", "schematic"):
        names = sorted(name for name, seen in sources.items() if seen == kind)
        if names:
            parts.append(f"{', '.join(names)} {kind}")
    return "; ".join(parts)


def require_extracted(folder, cell="siatra_core"):
    sources = cell_sources(folder)
    if sources.get(cell) != "extracted":
        raise PlotError(f"{folder}: {cell} is not the extracted netlist in this run")


def figure_values(path, name):
    """Every value printed as 'name = number' in a log; a value that is not a finite number fails."""
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    for line in read_text(path).splitlines():
        match = pattern.match(line)
        if not match:
            continue
        text = match.group(1)
        if not re.fullmatch(NUMBER, text):
            raise PlotError(f"{path}: {name} = {text!r} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is not finite")
        values.append(value)
    return values


def figure(path, name):
    """The one value printed under name in a log."""
    values = figure_values(path, name)
    if len(values) != 1:
        raise PlotError(f"{path}: {name} printed {len(values)} times, not once")
    return values[0]


def corner_runs(pairs):
    """CORNER=FOLDER arguments into an ordered dict, each corner once."""
    runs = {}
    for pair in pairs:
        corner, sep, folder = pair.partition("=")
        if not sep or not corner or not folder:
            raise PlotError(f"{pair!r}: expected CORNER=FOLDER")
        if corner in runs:
            raise PlotError(f"corner {corner} given twice")
        runs[corner] = folder
    if not runs:
        raise PlotError("no run given")
    return runs


def runs_note(folders):
    """The run folders for a footnote: one pattern when they differ only by the corner's name."""
    paths = {corner: relative(folder) for corner, folder in folders.items()}
    patterns = {path.replace(corner, "{corner}") for corner, path in paths.items()}
    if len(paths) > 1 and len(patterns) == 1:
        return f"Runs {patterns.pop()} for corner = {', '.join(paths)}"
    return ("Runs " if len(paths) > 1 else "Run ") + "; ".join(paths.values())


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# FIGURES

def new_figure(rows=1, cols=1, **kwargs):
    fig, axes = plt.subplots(rows, cols, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **kwargs)
    return fig, axes


def footnote(fig, text):
    lines = textwrap.wrap(text, 150)
    fig.text(0.01, 0.008, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom", ha="left")
    return len(lines)


def save(fig, path, footnote_lines=1):
    """Writes the PNG through a temporary file, so that a failed plot leaves no file behind."""
    fig.tight_layout(rect=(0, 0.022 * footnote_lines + 0.01, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    try:
        fig.savefig(part, dpi=DPI, format="png", metadata={"Software": None})
    finally:
        plt.close(fig)
    size = part.stat().st_size
    if size > MAX_PNG_BYTES:
        part.unlink()
        raise PlotError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    os.replace(part, path)
    return size


def main_guard(run):
    """Runs a generator's main; any failure to read or draw exits non-zero with the reason."""
    try:
        run()
    except Exception as error:  # PlotError, a bench module's DataError, OSError, ...
        print(f"{Path(sys.argv[0]).name}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
