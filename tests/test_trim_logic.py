import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "siatra_trim.sv", ROOT / "tests" / "rtl" / "siatra_trim_tb.sv"]


def run_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path / "siatra_trim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(log, name):
    match = re.search(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert match, f"bench printed no {name}"
    return int(match.group(1))


def test_trim_logic_bench_passes(tmp_path):
    log = run_bench(tmp_path)
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert figure(log, "failures") == 0
    assert figure(log, "unknown_outputs") == 0
    passed = re.search(r"^PASS (\d+) checks$", log, re.MULTILINE)
    assert passed, "bench printed no pass count"
    # Every threshold, the stuck and out-of-range cases, code_load and reset
    assert int(passed.group(1)) == figure(log, "checks") >= 600


def test_figure_rejects_missing_count():
    with pytest.raises(AssertionError):
        figure("PASS 10 checks\n", "failures")
