#!/usr/bin/env python3
"""siatra_core's simulated netlist, from Magic's extraction and the drawing's strap table.

Magic's extraction (signoff extract) holds the devices and the wiring capacitance. The
netlist that every bench simulates differs from it in four ways:
- each device takes its schematic name (xtx_series_xm1) and each net its schematic name,
  and a transistor's fingers are one device again (W and nf summed), so that benches can
  probe them;
- the RF path's strap and via resistance, taken from the drawing, sits in series with each
  series-arm device terminal (Magic's "c" extraction has none, and "rc" misstates the
  device terminals);
- each n+/p-well ESD diode has perim = 0, since the card's sidewall (php 0.2 V) stalls a
  transient once forward-biased; its perimeter is listed, and spice/siatra_top.spice
  carries the sidewall's capacitance and current beside it (layout/junctions.py);
- Magic's well capacitors of the deep n-wells are left out and listed: siatra_top carries
  those junctions with the kit's cards too.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

KIT = "sky130_fd_pr__"
GROUND = ("0", "gnd")

# Nets whose well capacitors the kit's junction cards replace
WELL_NET = re.compile(r"_dn\d+$")


class NetlistError(Exception):
    pass


# READING

def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """Name, nodes, model and parameters of a device or subcircuit line."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    if len(words) < 3:
        raise NetlistError(f"cannot read '{line[:80]}'")
    return {"name": words[0], "nodes": [w.lower() for w in words[1:-1]], "model": words[-1].lower(), "params": params}


def subcircuits(text):
    """Every .subckt of a file (xschem's commented top cell too): name -> (ports, lines)."""
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    found, current = {}, None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif lower.startswith(".ends"):
            current = None
        elif current and not lower.startswith("."):
            found[current][1].append(line)
    return found


def flatten(library, top):
    """Kit devices of top with flat names: the instance path joined by '_', as signoff names nets."""
    devices = []

    def walk(cell, prefix, netmap):
        _, lines = library[cell]
        for line in lines:
            if line[0] in "Dd":
                raise NetlistError(f"{cell}: a drawn cell's schematic holds no D element ('{line[:40]}')")
            item = element(line)
            name = item["name"].lower()
            nodes = [netmap.get(n, n if n in GROUND else f"{prefix}{n}") for n in item["nodes"]]
            if item["model"] in library:
                inner = library[item["model"]][0]
                if len(inner) != len(nodes):
                    raise NetlistError(f"{name}: {len(nodes)} nodes for {item['model']}'s {len(inner)} ports")
                walk(item["model"], f"{prefix}{name}_", dict(zip(inner, nodes)))
            elif item["model"].startswith(KIT):
                devices.append({**item, "name": f"{prefix}{name}", "nodes": nodes})
            else:
                raise NetlistError(f"{cell}: '{line[:60]}' is neither a kit device nor a known cell")

    if top not in library:
        raise NetlistError(f"no schematic of {top}")
    ports = library[top][0]
    walk(top, "", {p: p for p in ports})
    return devices


def family(model):
    """The schematic's model for an extracted one: res_high_po_0p35 is res_high_po, W 0.35."""
    return re.sub(r"_\d+p\d+$", "", model)


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match:
        raise NetlistError(f"not a number: {word}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    if match[2] not in scale:
        raise NetlistError(f"not a number: {word}")
    return float(match[1]) * scale[match[2]]


# FINGERS

def merged_stripes(devices):
    """Parallel diode stripes between the same nets as one diode, area and perimeter summed."""
    groups, others = defaultdict(list), []
    for item in devices:
        if "diode" in item["model"]:
            groups[(item["model"], *item["nodes"])].append(item)
        else:
            others.append(item)
    merged = []
    for (model, *nodes), stripes in groups.items():
        params = {key: f"{sum(number(one['params'].get(key, '0')) for one in stripes):.6g}" for key in ("area", "perim")}
        merged.append({"name": stripes[0]["name"], "nodes": list(nodes), "model": model, "params": params})
    return merged + others


def merged_fingers(devices):
    """Parallel MOS fingers of one gate, body and channel ends as one device."""
    groups, others = defaultdict(list), []
    for item in merged_stripes(devices):
        if "fet" in item["model"]:
            d, g, s, b = item["nodes"]
            groups[(item["model"], g, b, frozenset((d, s)), item["params"].get("l"))].append(item)
        else:
            others.append(item)
    merged = []
    for (model, g, b, ends, length), fingers in groups.items():
        d, s = fingers[0]["nodes"][0], fingers[0]["nodes"][2]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            p = finger["params"]
            same = finger["nodes"][0] == d
            total["w"] += number(p["w"])
            total["ad"] += number(p.get("ad" if same else "as", "0"))
            total["as"] += number(p.get("as" if same else "ad", "0"))
            total["pd"] += number(p.get("pd" if same else "ps", "0"))
            total["ps"] += number(p.get("ps" if same else "pd", "0"))
        params = {"l": length, "w": f"{total['w']:.6g}", "nf": str(len(fingers))}
        params.update({key: f"{total[key]:.6g}" for key in ("ad", "as", "pd", "ps")})
        merged.append({"name": fingers[0]["name"], "nodes": [d, g, s, b], "model": model, "params": params})
    return merged + others


# NAMES

def terminals(item):
    """The ways a device's nodes may be read: a channel's ends either way round."""
    nodes = item["nodes"]
    if "fet" in item["model"]:
        return [nodes, [nodes[2], nodes[1], nodes[0], nodes[3]]]
    if "res_" in item["model"] or "cap_" in item["model"]:
        return [nodes[:2] + nodes[2:], [nodes[1], nodes[0], *nodes[2:]]]
    return [nodes]


def bind(extracted, schematic, neighbours=None):
    """Matches each extracted device to a schematic one, naming the nets as it goes.

    Devices that only an unnamed net tells apart (the R_DN of every deep n-well, say)
    are matched last: the unnamed net goes to the twin in the same cell instance as its
    most strongly coupled named neighbour, with the same number if it can (dn2 beside
    bd2), else in name order.
    Returns {extracted net: schematic net}; the devices take their twins' names."""
    neighbours = neighbours or {}
    known = {node for item in schematic for node in item["nodes"]}
    binding = {node: node for item in extracted for node in item["nodes"] if node in known}
    taken = dict(binding)
    left = sorted(extracted, key=lambda item: (item["model"], item["nodes"]))
    pool = sorted(schematic, key=lambda item: item["name"])

    def fits_of(item):
        fits = []
        for twin in pool:
            if family(item["model"]) != twin["model"] or len(twin["nodes"]) != len(item["nodes"]):
                continue
            for reading in terminals(item):
                pairs = list(zip(reading, twin["nodes"]))
                if all(binding.get(mine, theirs) == theirs and taken.get(theirs, mine) == mine for mine, theirs in pairs):
                    fits.append((twin, pairs))
                    break
        return fits

    def take(item, twin, pairs):
        for mine, theirs in pairs:
            binding[mine] = theirs
            taken[theirs] = mine
        item["name"] = twin["name"] if twin["name"][0] == "x" else "x" + twin["name"]
        for key in ("nrd", "nrs", "rs_int"):
            if key in twin["params"]:
                item["params"][key] = twin["params"][key]
        item["nodes"] = [mine for mine, _ in pairs]
        pool.remove(twin)
        left.remove(item)

    def suffix(net):
        match = re.search(r"(\d+)$", net or "")
        return match[1] if match else None

    while left:
        progress = False
        for item in list(left):
            fits = fits_of(item)
            if len({id(twin) for twin, _ in fits}) == 1:
                take(item, *fits[0])
                progress = True
        if progress:
            continue
        for item in left:
            fits = fits_of(item)
            if fits:
                def score(fit):
                    twin, pairs = fit
                    cell = numbered = 0
                    for mine, theirs in pairs:
                        if mine in binding:
                            continue
                        near = binding.get(neighbours.get(mine)) or ""
                        cell += theirs.rpartition("_")[0] == near.rpartition("_")[0]
                        numbered += suffix(theirs) is not None and suffix(theirs) == suffix(near)
                    return (-cell, -numbered, twin["name"])
                take(item, *min(fits, key=score))
                break
        else:
            item = left[0]
            raise NetlistError(f"no schematic device for {item['model']} on {' '.join(item['nodes'])} ({len(left)} left)")
    if pool:
        raise NetlistError(f"the extraction lacks {', '.join(twin['name'] for twin in pool[:5])}")
    return binding


def strongest_neighbours(capacitors):
    """Each net's most strongly coupled other net, ground and VBAT aside."""
    best = {}
    for _, a, b, farads in capacitors:
        for mine, other in ((a, b), (b, a)):
            if other in ("vss", "vbat", *GROUND):
                continue
            if farads > best.get(mine, ("", 0.0))[1]:
                best[mine] = (other, farads)
    return {net: other for net, (other, _) in best.items()}


# STRAPS

TERMINAL = re.compile(r"M(\d+)\.([ds])$")


def terminal_ohms(links, library, top="siatra_core", kelvin=(("replica_arm", "IREP"),)):
    """Strap resistance per device terminal: {(flat device, 'd' or 's'): ohm}.

    links are strap_resistance.link_resistance() results, keyed (cell, net, from, to).
    A cell's link goes to the device terminal at one of its ends, in every instance of
    the cell; a top-level link goes to the terminal behind the instance port that one
    of its ends names (xtx_series.A.bus names xtx_series's A). The replica's IREP strap
    carries the forced current outside the sensed path (V_REP is tapped at the drain),
    so it is left out."""
    instances = {}
    for line in library[top][1]:
        item = element(line)
        if item["model"] in library:
            instances[item["name"].lower()] = item["model"]
    behind = {}
    for (cell, net, start, end), _ in links.items():
        for here, there in ((start, end), (end, start)):
            match = TERMINAL.match(there)
            if cell != top and match and not TERMINAL.match(here):
                behind[(cell, here.lower())] = (f"xm{match[1]}", match[2])
    result = defaultdict(float)
    for (cell, net, start, end), ohm in links.items():
        if cell == top:
            ends = [e.lower().split(".") for e in (start, end) if e.split(".")[0].lower() in instances]
            if len({e[0] for e in ends}) != 1 or any(len(e) < 2 for e in ends):
                raise NetlistError(f"top-level strap {start} to {end} names no single instance port")
            instance, port = ends[0][:2]
            if (instances[instance], port) not in behind:
                raise NetlistError(f"no device terminal behind {instance}.{port}")
            device, terminal = behind[(instances[instance], port)]
            result[(f"{instance}_{device}", terminal)] += ohm
            continue
        if (cell, net) in kelvin:
            continue
        ends = [TERMINAL.match(e) for e in (start, end)]
        found = [m for m in ends if m]
        if len(found) != 1:
            raise NetlistError(f"strap {cell} {start} to {end} joins no single device terminal")
        users = [name for name, model in instances.items() if model == cell]
        if not users:
            raise NetlistError(f"the strap table names {cell}, which {top} does not use")
        for instance in users:
            result[(f"{instance}_xm{found[0][1]}", found[0][2])] += ohm
    return dict(result)


def terminal_ohms_of(path, library, top="siatra_core"):
    from strap_resistance import link_resistance, read_table
    return terminal_ohms(link_resistance(read_table(path)), library, top)


# CHANGES

def with_straps(devices, terminal_ohms):
    """Puts each terminal's strap resistance between the device and its net."""
    by_name = {item["name"]: item for item in devices}
    lines = []
    for (device, terminal), ohms in sorted(terminal_ohms.items()):
        item = by_name.get(device)
        if item is None:
            raise NetlistError(f"the strap table names {device}, which the extraction does not hold")
        if not ohms > 0:
            raise NetlistError(f"the strap of {device}.{terminal} has {ohms} ohm")
        index = {"d": 0, "s": 2}[terminal]
        net = item["nodes"][index]
        inner = f"{device}_{terminal}"
        item["nodes"][index] = inner
        lines.append(f"Rstrap_{device}_{terminal} {inner} {net} {ohms:.6g}")
    return lines


def esd_sidewalls(devices):
    """The ground string's diodes lose their perimeter: [(name, anode, cathode, perimeter um)]."""
    found = []
    for item in devices:
        if not item["model"].endswith("diode_pw2nd_05v5"):
            continue
        perim = number(item["params"].get("perim", "0"))
        if perim > 1e3:
            perim *= 1e-6  # Magic writes pm
        if perim <= 0:
            raise NetlistError(f"{item['name']} has no perimeter to carry")
        item["params"]["perim"] = "0"
        found.append((item["name"], item["nodes"][0], item["nodes"][1], perim))
    return found


def capacitor(line):
    words = line.split()
    if len(words) != 4:
        raise NetlistError(f"cannot read the capacitor '{line[:60]}'")
    return words[0], words[1].lower(), words[2].lower(), number(words[3])


def device_line(item):
    model = item["model"].replace(KIT.lower(), KIT)
    return " ".join([item["name"], *item["nodes"], model, *(f"{key}={value}" for key, value in item["params"].items())])


def strapped(devices, library, top, cells):
    """Every transistor terminal of each instance of cells must carry a strap."""
    for line in library[top][1]:
        item = element(line)
        if item["model"] not in cells:
            continue
        instance = item["name"].lower()
        for device in devices:
            if device["name"].startswith(f"{instance}_") and "fet" in device["model"]:
                for index, terminal in ((0, "d"), (2, "s")):
                    if device["nodes"][index] != f"{device['name']}_{terminal}":
                        raise NetlistError(f"{device['name']}.{terminal} carries no strap: the RF path would hold no wiring")


def build(extracted_text, library, terminal_ohms, top="siatra_core", rf_cells=("arm_series",)):
    """The simulated netlist, the well capacitors left out [(net, other net, farads)],
    and the ESD diodes' sidewalls left out [(name, anode, cathode, perimeter)]."""
    found = subcircuits(extracted_text)
    if top not in found:
        raise NetlistError(f"no .subckt {top} in the extraction")
    ports, lines = found[top]
    devices, capacitors, rest = [], [], []
    for line in lines:
        if KIT in line.lower():
            devices.append(element(line))
        elif line[0] in "Cc":
            capacitors.append(capacitor(line))
        else:
            rest.append(line)
    if not devices:
        raise NetlistError("the extraction holds no device")
    devices = merged_fingers(devices)
    binding = bind(devices, flatten(library, top), strongest_neighbours(capacitors))

    def name(net):
        return binding.get(net, net)

    for item in devices:
        item["nodes"] = [name(n) for n in item["nodes"]]
    kept, wells = [], []
    for label, a, b, farads in capacitors:
        a, b = name(a), name(b)
        if WELL_NET.search(a) or WELL_NET.search(b):
            wells.append((a, b, farads))
        else:
            kept.append(f"{label} {a} {b} {farads:.6g}")
    renamed = []
    for line in rest:
        words = line.split()
        renamed.append(" ".join([words[0], *(name(w.lower()) for w in words[1:3]), *words[3:]]))
    extra = with_straps(devices, terminal_ohms)
    strapped(devices, library, top, rf_cells)
    sidewalls = esd_sidewalls(devices)
    body = [device_line(item) for item in devices] + kept + renamed + extra
    text = "\n".join([f"* {top}: Magic's extraction with the drawing's straps (layout/own_extraction.py)",
                      f".subckt {top} {' '.join(ports)}", *body, f".ends {top}", ""])
    return text, wells, sidewalls


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("straps")
    parser.add_argument("out")
    parser.add_argument("--wells", required=True, help="where to list the well capacitors left out")
    parser.add_argument("--sidewalls", required=True, help="where to list the ESD diodes' perimeters left out")
    parser.add_argument("--schematic", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        library = {}
        for path in args.schematic:
            library.update(subcircuits(Path(path).read_text()))
        sys.path.insert(0, str(Path(__file__).parent))
        text, wells, sidewalls = build(Path(args.extracted).read_text(), library, terminal_ohms_of(args.straps, library))
    except (OSError, NetlistError, ValueError, KeyError) as error:
        print(f"own_extraction: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    Path(args.wells).write_text("".join(f"{a} {b} {farads:.6g}\n" for a, b, farads in wells))
    Path(args.sidewalls).write_text("".join(f"{name} {a} {c} {perim:.6g}\n" for name, a, c, perim in sidewalls))
    return 0


if __name__ == "__main__":
    sys.exit(main())
