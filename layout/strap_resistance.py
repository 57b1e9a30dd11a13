import argparse
import sys
from collections import defaultdict

# Typical values of the kit's Magic technology file (sky130A.tech, extract
# section, style ngspice()): ohm per square and ohm per cut
SHEET_OHM = {
    "li": 12.8,
    "metal1": 0.125,
    "metal2": 0.125,
    "metal3": 0.047,
    "metal4": 0.047,
    "metal5": 0.029,
}
CUT_OHM = {
    "mcon": 9.3,
    "via1": 4.5,
    "via2": 3.41,
    "via3": 3.41,
    "via4": 0.38,
}

# Finger-level layers lie under the stacked straps, so they add in series
FINGER_LAYERS = ("li", "metal1")

COLUMNS = ["kind", "cell", "net", "from", "to", "layer", "length_um", "width_um", "count"]


class TableError(ValueError):
    pass


def read_table(path):
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines or lines[0].split("\t") != COLUMNS:
        raise TableError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            row["length_um"] = float(row["length_um"])
            row["width_um"] = float(row["width_um"])
            row["count"] = int(row["count"])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        check_row(row, f"{path}:{number}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no straps recorded")
    return rows


def check_row(row, where):
    if row["kind"] == "strap":
        if row["layer"] not in SHEET_OHM:
            raise TableError(f"{where}: unknown strap layer {row['layer']}")
        if row["length_um"] <= 0 or row["width_um"] <= 0:
            raise TableError(f"{where}: strap without length or width")
    elif row["kind"] == "via":
        if row["layer"] not in CUT_OHM:
            raise TableError(f"{where}: unknown via {row['layer']}")
        if row["count"] < 1:
            raise TableError(f"{where}: via array without cuts")
    else:
        raise TableError(f"{where}: kind {row['kind']} is neither strap nor via")


# Resistance of each strap between two terminals (cell, net, from, to): the
# pieces of one layer in series, the stacked layers above metal1 in parallel,
# finger-level metal and every via array in series
def link_resistance(rows):
    squares = defaultdict(lambda: defaultdict(float))
    cuts = defaultdict(float)
    for row in rows:
        key = (row["cell"], row["net"], row["from"], row["to"])
        if row["kind"] == "strap":
            squares[key][row["layer"]] += row["length_um"] / row["width_um"]
        else:
            cuts[key] += CUT_OHM[row["layer"]] / row["count"]
            squares[key]
    result = {}
    for key, layers in squares.items():
        series = sum(SHEET_OHM[layer] * n for layer, n in layers.items() if layer in FINGER_LAYERS)
        stacked = [SHEET_OHM[layer] * n for layer, n in layers.items() if layer not in FINGER_LAYERS]
        if stacked:
            series += 1.0 / sum(1.0 / r for r in stacked)
        result[key] = series + cuts[key]
    return result


def path_resistance(links):
    paths = defaultdict(float)
    for (cell, _net, _start, _end), ohm in links.items():
        paths[cell] += ohm
    return dict(paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="RF strap resistance from the recorded strap table")
    parser.add_argument("table", nargs="?", default="build/layout/straps.tsv")
    args = parser.parse_args(argv)
    try:
        rows = read_table(args.table)
    except (OSError, TableError) as error:
        print(f"strap_resistance: {error}", file=sys.stderr)
        return 1
    links = link_resistance(rows)
    for (cell, net, start, end), ohm in sorted(links.items()):
        print(f"{cell} {net} {start} to {end}: {ohm * 1e3:.1f} mohm")
    for cell, ohm in sorted(path_resistance(links).items()):
        print(f"{cell}_path_ohm = {ohm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
