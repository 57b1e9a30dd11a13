#!/usr/bin/env python3
"""siatra_trim's logic benches: the self-checking bench in Verilator, the reset test in Icarus.

Builds and runs both in the run folder ($SIGNOFF_DIR, or --out when run by hand):
tests/rtl/siatra_trim_tb.sv, the self-checking bench around the replica-loop model,
with `verilator --binary`, and tests/rtl/siatra_trim_reset_tb.sv with iverilog and vvp.
Each bench's output is kept in its log there. Prints each bench's check count, and last
the figures of the rows:

    failures = N          the self-checking bench's failed checks
    unknown_outputs = N   outputs found unknown after reset

Exits non-zero, printing neither, when a tool is missing, a build fails, a bench crashes
(a non-zero status, as from $fatal or the watchdog) or a figure is not printed.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "siatra_trim.sv"
BENCH = ROOT / "tests" / "rtl" / "siatra_trim_tb.sv"
RESET = ROOT / "tests" / "rtl" / "siatra_trim_reset_tb.sv"
TOOLS = ("verilator", "iverilog", "vvp")


class BenchError(Exception):
    pass


def figures(text, names):
    """{name: count} for each named figure a bench printed as "name = N".

    Each must be printed exactly once, as a whole non-negative count; checks must be
    above zero, since a bench that checked nothing passed nothing."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("the bench printed no " + ", ".join(missing))
    if found.get("checks") == 0:
        raise BenchError("the bench made no check")
    return found


def failed_lines(text):
    """The lines a bench printed for its failed checks."""
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def run(command, log, cwd, env=None):
    """One tool run, its output kept in log; BenchError with the log's tail if it fails."""
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (log {log}):\n{tail}")
    return text


def run_folder(argv, doc, name):
    """The bench's run folder, made: --out when run by hand, else $SIGNOFF_DIR; None
    (after saying so) when neither is given."""
    parser = argparse.ArgumentParser(description=doc.split("\n")[0])
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    out = parser.parse_args(argv).out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print(f"{name}: no run folder: give --out or run under signoff", file=sys.stderr)
        return None
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    return out


def self_checking(out):
    """Verilator's build and run of the self-checking bench: {checks, failures}."""
    build = out / "verilator"
    if build.exists():
        shutil.rmtree(build)
    run(["verilator", "--binary", "-j", "2", "-Wall", "--top-module", "siatra_trim_tb",
         "-Mdir", str(build), "-o", "siatra_trim_tb", str(RTL), str(BENCH)],
        out / "verilator_build.log", out)
    text = run([str(build / "siatra_trim_tb")], out / "siatra_trim_tb.log", out)
    return figures(text, ("checks", "failures")), failed_lines(text)


def reset_test(out):
    """Icarus's build and run of the reset test: {checks, unknown_outputs}."""
    image = out / "siatra_trim_reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(RESET)],
        out / "iverilog_build.log", out)
    text = run(["vvp", "-n", str(image)], out / "siatra_trim_reset_tb.log", out)
    return figures(text, ("checks", "unknown_outputs")), failed_lines(text)


def main(argv=None):
    out = run_folder(argv, __doc__, "logic_sim")
    if out is None:
        return 1
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        for source in (RTL, BENCH, RESET):
            if not source.is_file():
                raise BenchError(f"missing {source}")
        bench, bench_failed = self_checking(out)
        reset, reset_failed = reset_test(out)
    except (BenchError, OSError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    for line in bench_failed + reset_failed:
        print(line)
    print(f"checks = {bench['checks']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
