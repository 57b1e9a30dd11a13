import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOP = ROOT / "spice" / "siatra_top.spice"
CONFIG = ROOT / "signoff" / "siatra.toml"

# A dotted name that starts at an instance; ngspice's {$var} may stand in a part
DOTTED = re.compile(r"(?<![\w.{$])x[\w{}$]*(?:\.[\w{}$#]+)+")


class ProbeError(Exception):
    pass


# NETLISTS

def instances(text, subckt=None):
    """Instance name -> subcircuit, at a deck's top level or inside one subcircuit."""
    found, inside = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or line.startswith(("*", "+")):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1]
        elif head == ".ends":
            inside = None
        elif head.startswith("x") and inside == subckt:
            cell = [w for w in words[1:] if "=" not in w][-1]
            found[head] = cell
    return found


def drawn_cells(config):
    """Cells that the sign-off simulates from a layout: name -> extracted netlist or None."""
    cells = {}
    for cell in tomllib.loads(config.read_text()).get("cell", []):
        if cell.get("layout"):
            extracted = cell.get("extracted")
            cells[cell["name"]] = ROOT / extracted if extracted else None
    return cells


def deck_text(path):
    """A deck or script without its comment lines."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith(("*", "#")) or line.lower().startswith(".include"):
            continue
        lines.append(raw)
    return "\n".join(lines)


# PROBES

def pattern(part):
    return re.compile("^" + re.sub(r"\\\{\\\$\w+\\\}", r"\\w+", re.escape(part)) + "$", re.IGNORECASE)


def names_in(netlist):
    return set(re.findall(r"[\w#]+", netlist.read_text().lower()))


def check_probe(probe, deck_instances, top_instances, drawn):
    """Raises ProbeError when probe reaches inside a drawn cell other than by a name its netlist keeps."""
    parts = probe.lower().split(".")
    cell = deck_instances.get(parts[0])
    if cell is None:
        raise ProbeError(f"{probe}: {parts[0]} is no instance of the deck")
    for depth, part in enumerate(parts[1:], start=1):
        if cell in drawn:
            netlist = drawn[cell]
            if netlist is None:
                raise ProbeError(f"{probe}: names {part} inside the drawn cell {cell}")
            if not netlist.exists():
                raise ProbeError(f"{probe}: {netlist} is not built")
            match = pattern(part)
            if not any(match.match(name) for name in names_in(netlist)):
                raise ProbeError(f"{probe}: {part} is not in the extraction of {cell}")
            return
        if cell != "siatra_top":
            return
        cell = top_instances.get(part, "siatra_top" if depth < len(parts) - 1 and part not in top_instances else None)
        if cell is None:
            return


def probes_of(path):
    return sorted(set(DOTTED.findall(deck_text(path))))


def check_deck(path, drawn):
    deck_instances = instances(path.read_text())
    for include in re.findall(r"^\.include\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE):
        if include.endswith("siatra_top.spice"):
            deck_instances.setdefault("xdut", "siatra_top")
    top_instances = instances(TOP.read_text(), "siatra_top")
    errors = []
    for probe in probes_of(path):
        try:
            check_probe(probe, deck_instances, top_instances, drawn)
        except ProbeError as error:
            errors.append(str(error))
    return errors


# TESTS

DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: p.name)
def test_benches_read_drawn_cells_only_at_ports(deck):
    assert check_deck(deck, drawn_cells(CONFIG)) == []


def test_an_inner_probe_of_a_drawn_cell_is_caught():
    drawn = {"gbias_buf": None, "siatra_core": None}
    errors = check_deck(CASES / "probes" / "inner_probe.sp", drawn)
    assert any("tail inside the drawn cell gbias_buf" in e for e in errors)
    assert any("xrx_series_n1 inside the drawn cell siatra_core" in e for e in errors)
    assert len(errors) == 2


def test_a_name_the_extraction_keeps_passes(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("xrx_series_xm1 xrx_series_xm1_d xrx_series_g1 xrx_series_xm1_s xrx_series_bd1 nfet\n")
    drawn = {"siatra_core": netlist}
    top = instances(TOP.read_text(), "siatra_top")
    check_probe("xdut.xcore.xrx_series_g1", {"xdut": "siatra_top"}, top, drawn)
    check_probe("xdut.xcore.x{$arm}_xm{$k}_d", {"xdut": "siatra_top"}, top, drawn)
    with pytest.raises(ProbeError):
        check_probe("xdut.xcore.xrx_series_n9", {"xdut": "siatra_top"}, top, drawn)
    with pytest.raises(ProbeError):
        check_probe("xdut.xcore.xtx_series_g1", {"xdut": "siatra_top"}, top, {"siatra_core": tmp_path / "absent"})


def test_top_level_nets_and_schematic_leaves_pass():
    top = instances(TOP.read_text(), "siatra_top")
    drawn = {"gbias_buf": None}
    check_probe("xdut.vg", {"xdut": "siatra_top"}, top, drawn)
    check_probe("xgnd.xd{$k}", {"xgnd": "esd_gnd"}, top, drawn)
    with pytest.raises(ProbeError):
        check_probe("xnone.n1", {"xdut": "siatra_top"}, top, drawn)


# THE BUFFER LOOP'S WIRING

def wiring(text, subckt=None, rename=None, skip_suffix=None):
    """Element lines of the gate-bias loop as lower-case word lists, nets renamed."""
    rename = rename or {}
    found, inside = {}, None
    for raw in text.splitlines():
        words = raw.strip().lower().split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif inside == subckt and words[0][0] in "xc" and not (skip_suffix and words[0].endswith(skip_suffix)):
            found[words[0]] = [rename.get(w, w) for w in words[1:]]
    return found


def test_buffer_loop_is_the_top_level_wiring_with_fb_opened():
    top = wiring(TOP.read_text(), "siatra_top")
    bench = wiring((ROOT / "benches" / "buffer_loop.sp").read_text(), rename={"fb": "vg"}, skip_suffix="_idle")
    bench.pop("ccomp")
    bench.pop("xlm")
    assert top == bench
    assert top["xbuf"][2] == "vg"
