#!/usr/bin/env python3
"""The drawn core's deep n-well junctions with the kit's cards, and Magic's figures beside them.

Magic writes each deep n-well's junctions as fixed capacitors from its own table (120 aF
per um2, no perimeter); the kit's cards have perimeter terms and fall with reverse bias.
layout/own_extraction.py leaves Magic's well capacitors out and lists them; this script
measures each deep n-well in the GDS (its area and perimeter, and those of the p-well
inside its n-well ring), writes the kit's junctions on the core's inner nets for
spice/siatra_top.spice, and prints the comparison at 0 V and at the operating bias.
It also writes the ground string's diode sidewalls, which the extraction carries with
perim = 0: their capacitance, which follows the corner, and their current (jpw2nd_sw).
Run it with $PYTHON_EXE, which has KLayout's module.
"""
import argparse
import math
import re
import sys
from collections import defaultdict

DNWELL, NWELL = (64, 18), (64, 20)

# The cards of spice/dnw_junctions.spice at the typical corner, per um2 and per um
CARDS = {
    "jpw2dn": {"cj": 3.824e-16, "mj": 0.33982, "pb": 0.58758, "cjsw": 3.743e-16, "mjsw": 0.23357, "php": 0.5348},
    "jps2dn": {"cj": 7.743e-17, "mj": 0.49, "pb": 0.5348, "cjsw": 8.1664e-16, "mjsw": 0.20024, "php": 0.5348},
}
MAGIC_F_PER_UM2 = 120e-18

# siatra_core's ports: siatra_top joins them to its own nets of the same names
CORE_PORTS = ("ant", "tx", "rx", "txs", "rxs", "txsh", "rxsh", "vg", "irep", "vrep", "vbat", "vss")


class WellError(Exception):
    pass


def junction_farads(card, area, perim, reverse=0.0):
    """Small-signal capacitance of a junction card at a reverse bias."""
    p = CARDS[card]
    return (p["cj"] * area / (1 + reverse / p["pb"]) ** p["mj"]
            + p["cjsw"] * perim / (1 + reverse / p["php"]) ** p["mjsw"])


def read_wells(path):
    """The well capacitors that own_extraction.py left out: {deep n-well net: {other net: farads}}."""
    wells = defaultdict(dict)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise WellError(f"{path}:{number}: expected 'net net farads'")
            a, b, farads = words[0], words[1], float(words[2])
            for net, other in ((a, b), (b, a)):
                if re.search(r"_dn\d+$", net):
                    wells[net][other] = wells[net].get(other, 0.0) + farads
    if not wells:
        raise WellError(f"{path} lists no deep n-well")
    return wells


def body_of(couplings, ground="vss"):
    """The p-well inside a deep n-well: its strongest neighbour, unless the ground is the p-well."""
    to_ground = couplings.get(ground, 0.0)
    others = {net: farads for net, farads in couplings.items() if net != ground}
    if others:
        net, farads = max(others.items(), key=lambda pair: pair[1])
        if farads > 0.25 * to_ground:
            return net
    return ground


def drawn_wells(gds, cell):
    """Each deep n-well of the GDS: its own area and perimeter, its p-well's, and the whole n-type region's."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise WellError(f"no cell {cell} in {gds}")

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    deep, well = region(DNWELL), region(NWELL)
    found = []
    for polygon in deep.each():
        one = db.Region(polygon)
        pwell = one - well
        outer = (one + well.interacting(one)).merged()
        found.append({
            "pw_area": pwell.area() * 1e-6, "pw_perim": pwell.perimeter() * 1e-3,
            "dn_area": outer.area() * 1e-6, "dn_perim": outer.perimeter() * 1e-3,
        })
    if not found:
        raise WellError(f"{gds} holds no deep n-well")
    return found


def assign(wells, drawn):
    """Pairs each listed net with a drawn well by the area Magic implies, nearest in ratio."""
    free = list(drawn)
    pairs = {}
    for net in sorted(wells, key=lambda n: -sum(wells[n].values())):
        magic_area = sum(wells[net].values()) / MAGIC_F_PER_UM2
        if not free:
            raise WellError(f"more deep n-well nets than drawn wells ({net})")
        best = min(free, key=lambda w: abs(math.log(magic_area / (w["pw_area"] + w["dn_area"]))))
        free.remove(best)
        pairs[net] = best
    if free:
        raise WellError(f"{len(free)} drawn deep n-wells have no net")
    return pairs


def node(net, instance="xcore"):
    """A core net as siatra_top sees it: a port by its own name, an inner net through the instance."""
    return net.upper() if net in CORE_PORTS else f"{instance}.{net}"


def read_sidewalls(path):
    """The ESD diodes that own_extraction.py wrote with perim = 0: [(name, anode, cathode, um)]."""
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise WellError(f"{path}:{number}: expected 'name anode cathode perimeter'")
            perim = float(words[3])
            if not perim > 0:
                raise WellError(f"{path}:{number}: no perimeter")
            found.append((words[0], words[1], words[2], perim))
    return found


def include(pairs, wells, sidewalls=(), ground="vss"):
    lines = ["* Junctions of the drawn core with the kit's cards (layout/junctions.py), generated",
             "* from the GDS and the extraction; inner nets are reached as xcore.NET.",
             "* DEEP N-WELLS"]
    for net, geometry in sorted(pairs.items()):
        body = body_of(wells[net], ground)
        lines.append(f"Dpw_{net} {node(body)} {node(net)} jpw2dn area={geometry['pw_area']:.4g} pj={geometry['pw_perim']:.4g}")
        lines.append(f"Dsub_{net} VSS {node(net)} jps2dn area={geometry['dn_area']:.4g} pj={geometry['dn_perim']:.4g}")
    lines.append("* N+/P-WELL ESD DIODES: the sidewall that the extraction leaves out, capacitance and current")
    for name, anode, cathode, perim in sidewalls:
        lines.append(f"Csw_{name} {node(anode)} {node(cathode)} {{3.6001e-17*sw_func_nsd_pw_cj*{perim:.6g}}}")
        lines.append(f"Dsw_{name} {node(anode)} {node(cathode)} jpw2nd_sw area={perim:.6g}")
    return "\n".join(lines) + "\n"


def comparison(pairs, wells, reverse, ground="vss"):
    """Rows: net, Magic's body and substrate capacitance, the kit's at 0 V and at the bias."""
    rows = []
    for net, g in sorted(pairs.items()):
        body = body_of(wells[net], ground)
        magic_pw = wells[net].get(body, 0.0) if body != ground else 0.0
        magic_sub = wells[net].get(ground, 0.0)
        rows.append((net, body, magic_pw, magic_sub,
                     junction_farads("jpw2dn", g["pw_area"], g["pw_perim"]),
                     junction_farads("jps2dn", g["dn_area"], g["dn_perim"]),
                     junction_farads("jpw2dn", g["pw_area"], g["pw_perim"], reverse),
                     junction_farads("jps2dn", g["dn_area"], g["dn_perim"], reverse)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("wells")
    parser.add_argument("out")
    parser.add_argument("--sidewalls", required=True)
    parser.add_argument("--cell", default="siatra_core")
    parser.add_argument("--bias", type=float, default=3.3, help="VBAT on the deep n-wells, V")
    args = parser.parse_args(argv)
    try:
        wells = read_wells(args.wells)
        pairs = assign(wells, drawn_wells(args.gds, args.cell))
        sidewalls = read_sidewalls(args.sidewalls)
    except (OSError, ValueError, WellError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(include(pairs, wells, sidewalls))
    print(f"{'deep n-well':24} {'p-well':22} {'Magic pw':>9} {'Magic sub':>9} {'kit pw 0V':>9} {'kit sub 0V':>10}"
          f" {'kit pw':>7} {'kit sub':>7}  (fF; kit at {args.bias} V reverse)")
    for net, body, *values in comparison(pairs, wells, args.bias):
        print(f"{net:24} {body:22} " + " ".join(f"{v * 1e15:9.1f}" for v in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
