#!/usr/bin/env python3
"""Whole-circuit bench: trim at 25 C, then restore the code at the corner's temperature.

Icarus's engine runs once a process, so each phase is its own ngspice run: the
trim deck (benches/trim.sp) at 25 C, then benches/system.sp at the corner's
temperature with the code loaded through code_in and code_load, and last
benches/system_dc.sp, the operating point at that code in each mode, which gives
the settled VG_ON that each tone window is held to.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?im)^(error|.*\bfatal\b|.*simulation interrupted|.*timestep too small|.*can not be reused)")
SUPPLY_TOLERANCE_V = 1e-3


class BenchError(Exception):
    pass


def corner_supplies(environ):
    """The corner's VBAT and VDIG, from signoff's environment; never a deck's defaults."""
    supplies = {}
    for name, key in (("vdd", "SIGNOFF_VDD"), ("vdig", "SIGNOFF_VDIG")):
        if key not in environ:
            raise BenchError(f"signoff's environment lacks {key}")
        try:
            supplies[name] = float(environ[key])
        except ValueError:
            raise BenchError(f"{key} is not a number: {environ[key]!r}") from None
        if not 0 < supplies[name] < 10:
            raise BenchError(f"{key} = {supplies[name]} V is not a supply")
    return supplies


def drop_params(line, names):
    """A .param line without the given names; None when nothing is left."""
    if not re.match(r"(?i)^\s*\.param\s", line):
        return line
    kept = [item for item in re.findall(r"(\w+\s*=\s*\S+)", line)
            if item.split("=")[0].strip().lower() not in names]
    return ".param " + " ".join(kept) if kept else None


def prepare(deck, header, netlist, temp=None, params=None):
    """The deck as ngspice runs it here: the kit's header and the cells' netlist
    included, project paths made whole, the deck's own values of the given
    parameters dropped, and those parameters set after the header."""
    params = params or {}
    lines = deck.read_text().replace("$ROOT", str(ROOT)).split("\n")
    out = [lines[0], f'.include "{netlist}"']
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not os.path.isabs(match[1]):
            line = f'.include "{(deck.parent / match[1]).resolve()}"'
        if line.strip().lower() == ".control" and temp is not None:
            out += [line, f"option temp={temp}"]
            continue
        if line.strip().lower() == ".end":
            break
        line = drop_params(line, {name.lower() for name in params})
        if line is not None:
            out.append(line)
    control = out.index(next(line for line in out if line.strip().lower() == ".control")) if any(
        line.strip().lower() == ".control" for line in out) else len(out)
    tail = [f'.include "{header}"'] + [f".param {name}={value}" for name, value in params.items()]
    # ngspice can lose one of the last parameters defined twice; spare names absorb it
    tail.append(".param " + " ".join(f"spare{n}=0" for n in range(20)))
    return "\n".join(out[:control] + tail + out[control:] + [".end", ""])


def values(text):
    """Every 'name = number' line, in order, as (name, value)."""
    found = []
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found.append((match[1].lower(), float(match[2])))
    return found


def one(found, name, phase):
    picked = [value for key, value in found if key == name]
    if len(picked) != 1:
        raise BenchError(f"{phase}: expected one '{name} = number', found {len(picked)}")
    return picked[0]


def window_error_mv(high, low, settled):
    """Largest distance of VG_ON from its settled value over a window, in mV."""
    if high < low:
        raise BenchError(f"window maximum {high} V below its minimum {low} V")
    return 1000 * max(abs(high - settled), abs(low - settled))


def check_supply(found, name, expected, phase):
    seen = one(found, name, phase)
    if abs(seen - expected) > SUPPLY_TOLERANCE_V:
        raise BenchError(f"{phase}: {name} ran at {seen:g} V, not the corner's {expected:g} V")


def cosim_links(text, folder):
    """Each d_cosim sim_args path as a link in the run folder: ngspice lowers the case of
    that path, so a project in a folder with capitals in its name would load nothing."""
    def link(match):
        place = folder / f"cosim{link.count}.vvp"
        link.count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f'{match[1]}./{place.name}"'
    link.count = 0
    return re.sub(r'(?i)(sim_args\s*=\s*\[\s*")([^"]+)"', link, text)


def run(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(cosim_links(text, folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        raise BenchError(f"{name}: ngspice failed ({first[0] if first else 'exit ' + str(done.returncode)}); see {folder / name}.log")
    return values(log)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"signoff's environment lacks {error}") from None
    supplies = corner_supplies(os.environ)

    # TRIM AT 25 C
    trim = run(prepare(ROOT / "benches/trim.sp", header, netlist, temp=25, params=supplies), folder, "trim25")
    code = one(trim, "code", "trim")
    fail = one(trim, "trim_fail", "trim")
    if code != int(code) or not 0 <= code <= 15:
        raise BenchError(f"trim: code {code} is not a 4-bit code")

    # USE AT THE CORNER'S TEMPERATURE
    fused = dict(supplies, code_fused=int(code))
    use = run(prepare(ROOT / "benches/system.sp", header, netlist, params=fused), folder, "use")
    check_supply(use, "vbat_v", supplies["vdd"], "use")
    check_supply(use, "vdig_v", supplies["vdig"], "use")
    used = one(use, "code_used", "use")
    if used != code:
        raise BenchError(f"use: the circuit runs at code {used:g}, not the fused {code:g}")
    losses = [value for key, value in use if key == "loss_db"]
    if len(losses) != 2:
        raise BenchError(f"use: expected two loss_db figures (TX and RX mode), found {len(losses)}")

    # SETTLED VG_ON AT THAT CODE
    settled = run(prepare(ROOT / "benches/system_dc.sp", header, netlist, params=fused), folder, "settled")
    errors = []
    for mode in ("tx", "rx"):
        errors.append(window_error_mv(one(use, f"vg_{mode}_hi_v", "use"), one(use, f"vg_{mode}_lo_v", "use"),
                                      one(settled, f"vg_dc_{mode}_v", "settled")))

    print(f"code = {int(code)}")
    print(f"trim_fail = {int(fail)}")
    print(f"vg_tx_v = {one(use, 'vg_tx_v', 'use'):.4f}")
    print(f"vg_rx_v = {one(use, 'vg_rx_v', 'use'):.4f}")
    for error in errors:
        print(f"vg_window_err_mv = {error:.3f}")
    for loss in losses:
        print(f"loss_db = {loss:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"system bench: {error}", file=sys.stderr)
        sys.exit(1)
