"""Parsers of the logic benches (benches/logic_sim.py, benches/logic_flow.py) on short
texts in tests/cases/; none of these runs a simulator or the flow."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_sim = load("logic_sim")
logic_flow = load("logic_flow")


def case(name):
    return (CASES / name).read_text()


# LOGIC_SIM

def test_bench_figures_read_as_printed():
    found = logic_sim.figures(case("logic_sim_bench.log"), ("checks", "failures"))
    assert found == {"checks": 1294, "failures": 2}
    reset = logic_sim.figures(case("logic_sim_reset.log"), ("checks", "unknown_outputs"))
    assert reset == {"checks": 16, "unknown_outputs": 3}


def test_failed_lines_are_the_fail_lines():
    lines = logic_sim.failed_lines(case("logic_sim_bench.log"))
    assert len(lines) == 2 and all(line.startswith("FAIL threshold 4") for line in lines)


@pytest.mark.parametrize("name", ["logic_sim_bench_missing.log", "logic_sim_bench_garbled.log",
                                  "logic_sim_bench_twice.log", "logic_sim_bench_nochecks.log"])
def test_bench_figures_refuse_a_missing_garbled_repeated_or_empty_count(name):
    with pytest.raises(logic_sim.BenchError):
        logic_sim.figures(case(name), ("checks", "failures"))


def test_reset_figure_is_not_the_bench_figure():
    with pytest.raises(logic_sim.BenchError):
        logic_sim.figures(case("logic_sim_bench.log"), ("checks", "unknown_outputs"))


def run_script(name, args, env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_logic_sim_fails_without_its_tools(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    result = run_script("logic_sim", ["--out", str(tmp_path / "run")], env)
    assert result.returncode != 0
    assert "verilator is not on PATH" in result.stderr
    assert "failures" not in result.stdout and "unknown_outputs" not in result.stdout


def test_logic_sim_fails_without_a_run_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script("logic_sim", [], env)
    assert result.returncode != 0 and result.stdout == ""


# LOGIC_FLOW

def test_slack_reads_each_corner_and_check():
    slacks = logic_flow.parse_slack(case("logic_flow_slack.log"))
    assert slacks == {"slow": {"setup": 77.0793, "hold": 0.2597},
                      "fast": {"setup": 78.997, "hold": 0.125}}


def test_worst_takes_the_smaller_slack_in_either_order():
    # Here setup is worst at slow and hold at fast ...
    slacks = logic_flow.parse_slack(case("logic_flow_slack.log"))
    assert logic_flow.worst(slacks, "setup") == (77.0793, "slow")
    assert logic_flow.worst(slacks, "hold") == (0.125, "fast")
    # ... and here the other way round, with negative slack
    slacks = logic_flow.parse_slack(case("logic_flow_slack_reversed.log"))
    assert logic_flow.worst(slacks, "setup") == (-1.25, "fast")
    assert logic_flow.worst(slacks, "hold") == (-0.031, "slow")


@pytest.mark.parametrize("name", ["logic_flow_slack_missing.log", "logic_flow_slack_garbled.log"])
def test_slack_refuses_a_missing_or_garbled_report(name):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack(case(name))


def test_slack_refuses_a_repeated_or_unknown_corner():
    text = case("logic_flow_slack.log")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack(text + "slack fast hold 0.5\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack(text + "slack typical hold 0.5\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack(text.replace("slack fast hold 0.1250", "slack fast hold nan"))


def test_route_json_gives_the_last_iteration_count():
    assert logic_flow.parse_route_json(case("logic_flow_route.json")) == 3


@pytest.mark.parametrize("name", ["logic_flow_route_missing.json", "logic_flow_route_garbled.json"])
def test_route_json_refuses_a_missing_or_garbled_report(name):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_route_json(case(name))


def test_route_json_refuses_a_count_that_is_not_one():
    for value in ('"3"', "2.5", "-1", "true", "null"):
        with pytest.raises(logic_flow.FlowError):
            logic_flow.parse_route_json('{"detailedroute__route__drc_errors": %s}' % value)


def test_antenna_count_is_the_last_net_report():
    assert logic_flow.parse_antenna(case("logic_flow_route.log")) == 1


def test_antenna_count_refuses_a_log_without_one():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_antenna(case("logic_flow_route_noantenna.log"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_antenna("[INFO ANT-0002] Found many net violations.\n")


def test_figures_end_with_the_rows_figures():
    slacks = logic_flow.parse_slack(case("logic_flow_slack_reversed.log"))
    lines = logic_flow.figure_lines(slacks, 3, 1)
    assert lines[-3:] == ["setup_slack_ns = -1.2500", "hold_slack_ns = -0.0310", "violations = 4"]
    assert "hold_slack_slow_ns = -0.0310" in lines
    assert "setup_slack_fast_ns = -1.2500" in lines
    assert "route_drc_errors = 3" in lines and "antenna_violations = 1" in lines


def test_logic_flow_fails_without_the_flow(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = run_script("logic_flow", ["--out", str(tmp_path)], env)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert result.stdout == ""
