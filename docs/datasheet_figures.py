#!/usr/bin/env python3
"""The datasheet's table of figures, from one signoff run.

Reads the rows of each configuration (its [[spec]] entries and the limits file that it
includes) and the values that a `signoff run` left in its spec/values.csv, and writes one
markdown table: for each row its minimum, typical (the tt corner) and maximum over the
corners and samples that the run held it to, its limit, and the source of the figure
(model, schematic or extracted layout). The table replaces what stands between the two
marker lines in docs/datasheet.md.

    python3 docs/datasheet_figures.py --run "CI run of commit abc1234" \\
        signoff/siatra.toml build/signoff/siatra/spec/values.csv \\
        signoff/siatra_core.toml build/signoff/siatra_core/spec/values.csv

A row of the configuration with no value, a value of a row that the configuration does
not hold, an unparsed line or a bench with no stated source fails.
"""
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- figures: begin (written by docs/datasheet_figures.py; do not edit by hand) -->"
END = "<!-- figures: end -->"

# Where each bench's figures come from. The bias blocks (DAC, buffer, drivers,
# comparator) are schematics in every bench; the core is the drawn one, extracted.
SOURCE = {
    "rf": "extracted core and cells",
    "compression": "extracted core and cells",
    "mode_change": "extracted core and cells",
    "battery": "extracted core and cells",
    "trim": "extracted core and cells",
    "trim_open": "extracted core and cells",
    "irep_first": "extracted core and cells",
    "system": "extracted core and cells",
    "core_ron": "extracted core",
    "dac4_settle": "extracted cell",
    "gbias_buf_loop": "extracted cell",
    "comparator_delay": "extracted cell",
    "gate_drv_overlap": "extracted cell",
    "vdig_off": "extracted core and cells",
    "model": "model against the extracted core and cells",
    "model_spread": "extracted core and cells",
    "buffer_loop": "extracted core and cells",
    "vg_code": "extracted core and cells",
    "vg_settle": "extracted core and cells",
    "arm": "schematic arm",
    "esd": "schematic strings, kit ESD cards",
    "logic_sim": "RTL",
    "logic_flow": "routed netlist",
}


class FigureError(Exception):
    pass


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, by name."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{config}: {error}") from None
    rows = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(read_rows(ROOT / name))
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise FigureError(f"{config}: a [[spec]] without a name or figure")
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """Each row's values from a values.csv, as {row: [(where, value)]}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or header[:3] != ["row", "where", "value"]:
        raise FigureError(f"{path}: not a signoff values.csv (header {header})")
    values = {}
    for number, line in enumerate(reader, start=2):
        if len(line) < 3:
            raise FigureError(f"{path}:{number}: unparsed line {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: value {line[2]!r} is not finite")
        values.setdefault(line[0], []).append((line[1], value))
    return values


def typical(points):
    """The typical figure: the tt corner's value, the median where tt has several
    (mismatch samples, or both modes); None where the row is not held at tt."""
    at_tt = [value for where, value in points if where.split()[0] == "tt"]
    return statistics.median(at_tt) if at_tt else None


def statistic_row(spec, points):
    """A row held to a statistic over mismatch samples: signoff writes the statistic's
    two ends about the mean (mean - 3 sigma and mean + 3 sigma) under one place. The
    table gives those ends as min and max and their middle, the mean, as typ."""
    if spec["statistic"] != "3sigma":
        raise FigureError(f"row {spec['name']}: statistic {spec['statistic']} is not read here")
    places = {where for where, _ in points}
    if len(points) != 2 or len(places) != 1:
        raise FigureError(f"row {spec['name']}: expected the two ends of one statistic, found {len(points)} values")
    where = places.pop()
    match = re.search(r"3sigma of (\d+) samples", where)
    if not match:
        raise FigureError(f"row {spec['name']}: place {where!r} names no 3 sigma over samples")
    low, high = sorted(value for _, value in points)
    held = f"{where.split()[0]}; mean and 3 sigma over {match[1]} mismatch samples"
    return low, (low + high) / 2, high, held


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}{unit}"
    else:
        raise FigureError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    if value is None:
        return "-"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def table(configs):
    """The markdown lines of the figures table: configs is [(config, values.csv)]."""
    lines = ["| figure | min | typ (tt) | max | unit | limit | where held | source | bench |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config, values_path in configs:
        rows = read_rows(config)
        values = read_values(values_path)
        unknown = sorted(set(values) - set(rows))
        if unknown:
            raise FigureError(f"{values_path}: values of rows that {config} does not hold: {unknown}")
        for name, spec in rows.items():
            if name not in values:
                raise FigureError(f"{values_path}: no value of row {name}")
            bench = spec["figure"].split(".")[0]
            if bench not in SOURCE:
                raise FigureError(f"row {name}: bench {bench} has no stated source")
            points = values[name]
            corners = sorted({where.split()[0] for where, _ in points})
            figures = [value for _, value in points]
            if "statistic" in spec:
                low, typ, high, held = statistic_row(spec, points)
            else:
                samples = sum(1 for where, _ in points if "sample" in where)
                held = ", ".join(corners) + (f"; {samples} mismatch samples" if samples else "")
                low, typ, high = min(figures), typical(points), max(figures)
            lines.append(f"| {spec.get('about', name)} | {number(low)} | {number(typ)} | "
                         f"{number(high)} | {spec.get('unit', '')} | {limit_text(spec)} | {held} | "
                         f"{SOURCE[bench]} | {bench} |")
    return lines


def replace_between(text, lines, run):
    """The text with the lines between the markers replaced by the table."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise FigureError("the datasheet must hold each marker line once, begin before end")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = [BEGIN, f"Figures of {run}.", ""] + lines + [END]
    return head + "\n".join(body) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="the run that made the values, named in the table")
    parser.add_argument("--datasheet", default=str(ROOT / "docs" / "datasheet.md"))
    parser.add_argument("pairs", nargs="+", help="CONFIG VALUES_CSV, repeated")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("give each configuration with its values.csv")
    configs = list(zip(args.pairs[0::2], args.pairs[1::2]))
    try:
        lines = table(configs)
        path = Path(args.datasheet)
        path.write_text(replace_between(path.read_text(), lines, args.run))
    except (FigureError, OSError) as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
