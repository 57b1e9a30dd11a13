#!/usr/bin/env python3
"""Writes docs/records.md from the model's recorded run (`make records`, build/records/).

The record holds the model's curves from 0.5 to 3 GHz at each corner's trimmed code and
against code at 2 GHz, and its trim yield under mismatch at each trim corner, with the
run that made them. A corner whose curves, code or yield is missing is written down as a
failure, and the script then exits non-zero after writing the record.

    python3 model/records.py build/records docs/records.md --run "make records at <commit>"
"""
import argparse
import csv
import math
import re
import sys
from collections import Counter
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
YIELD_CORNERS = ("tt", "ss_cold", "ff_hot")
BAND_GHZ = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
CURVE_FIGURES = ("il_db", "iso_db", "rl_ant_db", "rl_tx_db", "rl_rx_db", "nf_db")
SUMMARY = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class RecordError(Exception):
    pass


def read_codes(path):
    """{corner: trim code} from the model's codes CSV."""
    codes = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["corner", "code"]:
            raise RecordError(f"{path}: header {reader.fieldnames} is not corner,code")
        for row in reader:
            if row["corner"] in codes:
                raise RecordError(f"{path}: corner {row['corner']} twice")
            try:
                codes[row["corner"]] = int(row["code"])
            except ValueError:
                raise RecordError(f"{path}: code {row['code']!r} is not a number") from None
    return codes


def read_curves(path):
    """{(corner, mode, code, freq_ghz): {figure: value}} from the model's curves CSV."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ("corner", "mode", "code", "freq_hz") + CURVE_FIGURES
                   if name not in (reader.fieldnames or [])]
        if missing:
            raise RecordError(f"{path}: no column {', '.join(missing)}")
        for number, row in enumerate(reader, start=2):
            try:
                key = (row["corner"], row["mode"], int(row["code"]), round(float(row["freq_hz"]) / 1e9, 3))
                values = {name: float(row[name]) for name in CURVE_FIGURES}
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{number}: unparsed row") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise RecordError(f"{path}:{number}: a figure is not finite")
            curves[key] = values
    return curves


def read_yield(summary_path, parts_path):
    """The yield summary's figures, and the landing codes of the draw."""
    figures = {}
    for line in Path(summary_path).read_text().splitlines():
        match = SUMMARY.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    for name in ("yield_pct", "parts", "seed", "rep_sigma_pct", "offset_mean_mv", "offset_sigma_mv",
                 "vg_sigma_mv", "replica_err_min_pct", "replica_err_max_pct"):
        if name not in figures:
            raise RecordError(f"{summary_path}: no {name}")
    with open(parts_path, newline="") as handle:
        reader = csv.DictReader(handle)
        try:
            landing = Counter(int(row["landing_code"]) for row in reader)
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{parts_path}: unparsed landing codes") from None
    if sum(landing.values()) != figures["parts"]:
        raise RecordError(f"{parts_path}: {sum(landing.values())} parts, the summary says {figures['parts']:g}")
    return figures, landing


def figure(curves, corner, mode, code, ghz, name):
    key = (corner, mode, code, round(ghz, 3))
    if key not in curves:
        raise RecordError(f"curves: no {mode} mode, code {code}, {ghz} GHz at {corner}")
    return curves[key][name]


def band_table(curves, codes, corners, mode, name):
    lines = ["| corner | code | " + " | ".join(f"{ghz:g} GHz" for ghz in BAND_GHZ) + " |",
             "|---|---|" + "---|" * len(BAND_GHZ)]
    for corner in corners:
        values = [figure(curves, corner, mode, codes[corner], ghz, name) for ghz in BAND_GHZ]
        lines.append(f"| {corner} | {codes[corner]} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    return lines


def code_table(curves, codes, corners):
    lines = ["| corner | " + " | ".join(str(code) for code in range(16)) + " |", "|---|" + "---|" * 16]
    for corner in corners:
        cells = []
        for code in range(16):
            text = f"{figure(curves, corner, 'tx', code, 2.0, 'il_db'):.3f}"
            cells.append(f"**{text}**" if code == codes[corner] else text)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def write_record(folder, run):
    """The record's markdown text and the list of failures."""
    folder = Path(folder)
    failures = []
    lines = ["# Records of the model of errors", "",
             "Written by model/records.py from `make records` (build/records/); do not edit by hand.",
             f"Run: {run}.", "",
             "Every figure here comes from the model (model/siatra_model.py) with the parameters that",
             "the bench model took from block runs of the extracted core at each corner (the gate-bias",
             "blocks and comparator as schematics). The model is held to the extracted core's insertion",
             "loss at 2 GHz at the trimmed code by the row model_agreement; away from 2 GHz and from the",
             "trimmed code it is the model's figure alone. The noise figure is not simulated: it is set",
             "equal to the passive loss of the selected path.", ""]
    try:
        codes = read_codes(folder / "model_codes.csv")
        curves = read_curves(folder / "model_curves.csv")
    except (OSError, RecordError) as error:
        failures.append(f"curves: {error}")
        codes, curves = {}, {}
    corners = [corner for corner in CORNERS if corner in codes]
    failures += [f"{corner}: no trimmed code or curves" for corner in CORNERS if corner not in codes]
    if corners:
        try:
            sections = [
                ("Insertion loss (dB), TX mode, ANT to TX, at the trimmed code", band_table(curves, codes, corners, "tx", "il_db")),
                ("Isolation (dB), TX mode, ANT to RX, at the trimmed code", band_table(curves, codes, corners, "tx", "iso_db")),
                ("Return loss at ANT (dB), TX mode, at the trimmed code", band_table(curves, codes, corners, "tx", "rl_ant_db")),
                ("Return loss at TX (dB), TX mode, at the trimmed code", band_table(curves, codes, corners, "tx", "rl_tx_db")),
                ("Insertion loss (dB), RX mode, ANT to RX, at the trimmed code; the noise figure of the receive path is set equal to it", band_table(curves, codes, corners, "rx", "il_db")),
                ("Isolation (dB), RX mode, ANT to TX, at the trimmed code", band_table(curves, codes, corners, "rx", "iso_db")),
                ("Insertion loss (dB) at 2 GHz, TX mode, against code (the trimmed code in bold)", code_table(curves, codes, corners)),
            ]
        except RecordError as error:
            failures.append(str(error))
            sections = []
        for title, table in sections:
            lines += [f"## {title}", ""] + table + [""]

    lines += ["## Trim yield under mismatch", "",
              "The share of parts whose replica lands within 10% of its target after the 25 C search,",
              "over a fixed-seed draw. The spreads (one sigma) come from the 30-sample mismatch run of",
              "the deck model_spread at tt, 25 C: the replica's own spread, the comparator's offset",
              "(its mean and sigma) and VG_ON's spread through the DAC and buffer. The ss_cold and",
              "ff_hot draws use the tt spreads on their own corner's replica and VG_ON tables.", "",
              "| corner | parts | seed | replica sigma (%) | offset mean (mV) | offset sigma (mV) | VG_ON sigma (mV) | replica error (%) | landing codes (count) | yield |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in YIELD_CORNERS:
        try:
            found, landing = read_yield(folder / f"model_yield_{corner}.txt", folder / f"model_yield_{corner}.csv")
        except (OSError, RecordError) as error:
            failures.append(f"yield at {corner}: {error}")
            continue
        codes_text = ", ".join(f"{code}: {count}" for code, count in sorted(landing.items()))
        lines.append(f"| {corner} | {found['parts']:.0f} | {found['seed']:.0f} | {found['rep_sigma_pct']:.3f} | "
                     f"{found['offset_mean_mv']:.3f} | {found['offset_sigma_mv']:.3f} | {found['vg_sigma_mv']:.2f} | "
                     f"{found['replica_err_min_pct']:+.2f} to {found['replica_err_max_pct']:+.2f} | {codes_text} | "
                     f"{found['yield_pct']:.2f}% |")
    lines += ["", "## Failures of this run", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None: every corner's curves and each yield were written."]
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the records")
    args = parser.parse_args(argv)
    text, failures = write_record(args.folder, args.run)
    args.out.write_text(text)
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
