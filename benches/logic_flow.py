#!/usr/bin/env python3
"""siatra_trim through the kit's stock OpenROAD flow: slack and violations.

Runs flow/run.sh in the run folder ($SIGNOFF_DIR, or --out when run by hand), then
flow/slack.tcl on the routed design, and reads the route step's json and log. Prints
the worst setup and hold slack at each library corner, the route's DRC errors and
antenna violations, and last the three figures of the rows:

    setup_slack_ns = X    worst of the slow and fast corners
    hold_slack_ns = X     worst of the slow and fast corners
    violations = N        route DRC errors plus antenna violations

Exits non-zero, printing none of those, when a tool, file, report or value is missing
or cannot be read.
"""
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic_sim import BenchError, run, run_folder  # noqa: E402
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
PLATFORM = "sky130hd"
DESIGN = "siatra_trim"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TOOLS = ("make", "yosys", "openroad", "klayout")
ROUTE_DRC_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(BenchError):
    pass


def parse_slack(text):
    """{corner: {check: ns}} from flow/slack.tcl's "slack CORNER CHECK VALUE" lines.

    Every corner and check must be there exactly once; a line that starts with "slack"
    and does not read is an error, not a line to pass over."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = re.fullmatch(rf"slack (\w+) (\w+) ({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, check, value = match[1], match[2], float(match[3])
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"slack line for an unknown corner or check: {line!r}")
        if (corner, check) in found:
            raise FlowError(f"{check} slack at {corner} printed twice")
        if not math.isfinite(value):
            raise FlowError(f"{check} slack at {corner} is not a number: {line!r}")
        found[corner, check] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise FlowError("slack report lacks " + ", ".join(missing))
    return {corner: {check: found[corner, check] for check in CHECKS} for corner in CORNERS}


def worst(slacks, check):
    """(ns, corner) of the smallest slack of one check over the corners."""
    corner = min(slacks, key=lambda name: slacks[name][check])
    return slacks[corner][check], corner


def parse_route_json(text):
    """The detailed router's DRC error count after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route json does not read: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_DRC_KEY not in metrics:
        raise FlowError(f"route json has no {ROUTE_DRC_KEY}")
    value = metrics[ROUTE_DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_DRC_KEY} is not a count: {value!r}")
    return value


def parse_antenna(text):
    """Antenna-violating nets from the route log's last check_antennas report
    ("[INFO ANT-0002] Found N net violations.")."""
    counts = re.findall(r"^\[\w+ ANT-0002\] Found (\S+) net violations\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("route log has no antenna check (ANT-0002)")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"antenna count is not a count: {counts[-1]!r}")
    return int(counts[-1])


def figure_lines(slacks, drc_errors, antenna):
    """The printed figures: per corner, then the rows' three last."""
    lines = []
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {slacks[corner][check]:.4f}")
    lines.append(f"route_drc_errors = {drc_errors}")
    lines.append(f"antenna_violations = {antenna}")
    setup, _ = worst(slacks, "setup")
    hold, _ = worst(slacks, "hold")
    lines.append(f"setup_slack_ns = {setup:.4f}")
    lines.append(f"hold_slack_ns = {hold:.4f}")
    lines.append(f"violations = {drc_errors + antenna}")
    return lines


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def flow(out):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    work = out / "flow"
    if work.exists():
        shutil.rmtree(work)  # the flow's make would take an old run as up to date
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", HOME=str(work / "home"))
    run(["bash", str(FLOW_SCRIPT), str(work)], out / "flow.log", ROOT, env)

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    env["SIATRA_FLOW_RESULTS"] = str(results)
    slack_log = out / "slack.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(SLACK_SCRIPT)], slack_log, ROOT, env)
    slacks = parse_slack(read(slack_log))
    drc_errors = parse_route_json(read(logs / "5_2_route.json"))
    antenna = parse_antenna(read(logs / "5_2_route.log"))
    return figure_lines(slacks, drc_errors, antenna)


def main(argv=None):
    out = run_folder(argv, __doc__, "logic_flow")
    if out is None:
        return 1
    try:
        lines = flow(out)
    except (BenchError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
