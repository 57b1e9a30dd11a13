"""siatra_trim's benches in Icarus, their power on planted slips, and benches/logic_sim.py
(Verilator and Icarus) end to end."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "siatra_trim.sv"
BENCH = ROOT / "tests" / "rtl" / "siatra_trim_tb.sv"
RESET = ROOT / "tests" / "rtl" / "siatra_trim_reset_tb.sv"


def run_icarus(tmp_path, rtl, bench):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path / (bench.stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(log, name):
    match = re.search(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert match, f"bench printed no {name}"
    return int(match.group(1))


def planted(tmp_path, old, new):
    """A copy of the RTL with one slip in it."""
    text = RTL.read_text()
    assert text.count(old) == 1, f"the RTL no longer holds {old!r}"
    copy = tmp_path / "siatra_trim_slip.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_trim_logic_bench_passes(tmp_path):
    log = run_icarus(tmp_path, RTL, BENCH)
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert figure(log, "failures") == 0
    passed = re.search(r"^PASS (\d+) checks$", log, re.MULTILINE)
    assert passed, "bench printed no pass count"
    # Every threshold at two response delays, the stuck and out-of-range cases,
    # code_load and trim_start in a search, each code loaded, reset in each state
    assert int(passed.group(1)) == figure(log, "checks") >= 1200


def test_reset_test_passes(tmp_path):
    log = run_icarus(tmp_path, RTL, RESET)
    assert figure(log, "unknown_outputs") == 0
    # At the reset edge, 3 clocks in reset, 8 after release, 4 with COMP unknown
    assert figure(log, "checks") == 16


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    # code_out never reset: unknown at each of the 16 checks (one output, counted once)
    rtl = planted(tmp_path, "code_out     <= CODE_RESET;", "")
    assert figure(run_icarus(tmp_path, rtl, RESET), "unknown_outputs") == 16


@pytest.mark.parametrize("old, new", [
    # The search keeps the inverse of COMP
    ("code_out[bit_index] <= comp_now;", "code_out[bit_index] <= !comp_now;"),
    # Two clocks less of settling between bit compares
    ("settle_count        <= COUNT_BITS'(SETTLE);",
     "settle_count        <= COUNT_BITS'(SETTLE - 2);"),
    # The end stops swapped
    ("(code_out == 4'd15 && comp_now)", "(code_out == 4'd15 && !comp_now)"),
    # code_load honoured during a search
    ("                SEARCH:\n                    if (settle_count != 0) begin",
     "                SEARCH:\n                    if (code_load) code_out <= code_in;\n"
     "                    else if (settle_count != 0) begin"),
])
def test_bench_catches_a_search_slip(tmp_path, old, new):
    log = run_icarus(tmp_path, planted(tmp_path, old, new), BENCH)
    assert figure(log, "failures") > 0


def test_logic_sim_runs_both_benches(tmp_path):
    icarus = figure(run_icarus(tmp_path, RTL, BENCH), "checks")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_sim.py"),
                             "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-2:] == ["failures = 0", "unknown_outputs = 0"]
    # Verilator makes the same checks as Icarus
    assert figure(result.stdout, "checks") == icarus
    assert figure(result.stdout, "reset_checks") == 16
    assert (tmp_path / "run" / "siatra_trim_tb.log").is_file()
