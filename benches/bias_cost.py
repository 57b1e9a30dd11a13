#!/usr/bin/env python3
"""Insertion loss with the arms' gate and body resistors as drawn and times 100.

The copy under build/bias_cost/ takes the arms' R_G and R_B in the drawn core's
extraction with m = 0.01, which multiplies each resistance by 100 and divides its
poly-to-substrate capacitance by 100, so the difference in loss is what the two bias
networks cost.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPY = ROOT / "build/bias_cost"
CORNER = sys.argv[1] if len(sys.argv) > 1 else "ss_hot"


def loss(tree, out):
    done = subprocess.run(["signoff", "sim", "signoff/siatra.toml", "rf", "--corner", CORNER, "--out", str(out)],
                          cwd=tree, capture_output=True, text=True)
    found = re.search(r"il_db=([-+0-9.eE]+)", done.stdout)
    if done.returncode != 0 or not found:
        sys.exit(f"rf at {CORNER} in {tree} gave no il_db:\n{done.stdout}{done.stderr}")
    return float(found[1])


def main():
    shutil.rmtree(COPY, ignore_errors=True)
    for part in ("signoff", "spice", "benches", "layout"):
        shutil.copytree(ROOT / part, COPY / part)
    for part in ("build/netlist", "build/layout"):
        shutil.copytree(ROOT / part, COPY / part)
    path = COPY / "build/layout/siatra_core_own.spice"
    lines = path.read_text().split("\n")
    changed = 0
    for k, line in enumerate(lines):
        if re.match(r"(?i)^x(tx|rx)_(series|shunt)_xr[gb]\d ", line):
            lines[k] = line + " m=0.01"
            changed += 1
    path.write_text("\n".join(lines))
    if changed != 32:
        sys.exit(f"expected 32 gate and body resistors in the four arms, changed {changed}")

    # the schematic the extraction is held to, likewise
    changed = 0
    for cell in ("arm_series", "arm_shunt"):
        path = COPY / f"build/netlist/{cell}.spice"
        lines = path.read_text().split("\n")
        for k, line in enumerate(lines):
            if re.match(r"(?i)^XR[GB]\d", line):
                lines[k], count = re.subn(r"\bm=1\b", "m=0.01", line)
                changed += count
        path.write_text("\n".join(lines))
    if changed != 16:
        sys.exit(f"expected 16 gate and body resistors in the two arm cells, changed {changed}")

    drawn = loss(ROOT, ROOT / f"build/signoff/bias_cost_drawn_{CORNER}")
    raised = loss(COPY, COPY / f"build/signoff/bias_cost_raised_{CORNER}")
    print(f"corner = {CORNER}")
    print(f"il_drawn_db = {drawn:.4f}")
    print(f"il_raised_db = {raised:.4f}")
    print(f"bias_cost_db = {drawn - raised:.4f}")


if __name__ == "__main__":
    main()
