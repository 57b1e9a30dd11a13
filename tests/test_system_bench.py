import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("system_bench", ROOT / "benches/system.py")
system = importlib.util.module_from_spec(spec)
spec.loader.exec_module(system)


def test_values_reads_names_and_numbers_in_order():
    text = "noise line\nloss_db = 1.25\ncode = 8\nloss_db = -0.5e-1\nvalue = 3 volts\n"
    assert system.values(text) == [("loss_db", 1.25), ("code", 8.0), ("loss_db", -0.05)]


def test_one_refuses_a_missing_or_repeated_figure():
    found = [("code", 8.0), ("loss_db", 1.0), ("loss_db", 1.2)]
    assert system.one(found, "code", "trim") == 8.0
    with pytest.raises(system.BenchError):
        system.one(found, "trim_fail", "trim")
    with pytest.raises(system.BenchError):
        system.one(found, "loss_db", "use")


def test_garbled_number_is_not_a_value():
    assert system.values("code = 8.0.1\ntrim_fail = nan\n") == []


def test_prepare_puts_the_corner_last_and_the_trim_at_25_c(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../spice/top.spice\n.param vdd=3.3\nv1 a 0 {vdd}\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = system.prepare(deck, tmp_path / "header.spice", tmp_path / "cells.spice", temp=25, params={"code_fused": 11})
    lines = text.split("\n")
    assert lines[0] == "title"
    assert f'.include "{(tmp_path / "spice/top.spice").resolve()}"' in lines
    header = lines.index(f'.include "{tmp_path / "header.spice"}"')
    assert lines.index(".param vdd=3.3") < header < lines.index(".control")
    assert lines.index(".param code_fused=11") > header
    assert lines[lines.index(".control") + 1] == "option temp=25"
    assert lines.count(".end") == 1


def test_prepare_drops_the_decks_own_supplies(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=3.3 vdig=1.8 code_fused=8\n.param other=2\n.control\nop\n.endc\n.end\n")
    text = system.prepare(deck, tmp_path / "h.spice", tmp_path / "n.spice", params={"vdd": 2.5, "vdig": 1.62})
    lines = text.split("\n")
    assert ".param code_fused=8" in lines
    assert ".param other=2" in lines
    assert not any("3.3" in line or "1.8" in line for line in lines)
    assert lines.index(".param vdd=2.5") > lines.index(f'.include "{tmp_path / "h.spice"}"')
    assert ".param vdig=1.62" in lines


def test_drop_params_leaves_other_lines_alone():
    assert system.drop_params("vbat VBAT 0 {vdd}", {"vdd"}) == "vbat VBAT 0 {vdd}"
    assert system.drop_params(".param vdd=3.3 vdig=1.8", {"vdd", "vdig"}) is None
    assert system.drop_params(".PARAM vdd=3.3 k=2", {"vdd"}) == ".param k=2"


def test_corner_supplies_come_from_signoff():
    assert system.corner_supplies({"SIGNOFF_VDD": "2.5", "SIGNOFF_VDIG": "1.62"}) == {"vdd": 2.5, "vdig": 1.62}
    with pytest.raises(system.BenchError):
        system.corner_supplies({"SIGNOFF_VDD": "2.5"})
    with pytest.raises(system.BenchError):
        system.corner_supplies({"SIGNOFF_VDD": "2.5 V", "SIGNOFF_VDIG": "1.62"})
    with pytest.raises(system.BenchError):
        system.corner_supplies({"SIGNOFF_VDD": "0", "SIGNOFF_VDIG": "1.62"})


def test_window_error_takes_the_farther_edge_either_way():
    # 1.6004 V high and 1.5990 V low about 1.5999 V: 0.9 mV below is the worst
    assert system.window_error_mv(1.6004, 1.5990, 1.5999) == pytest.approx(0.9)
    assert system.window_error_mv(1.6012, 1.5997, 1.5999) == pytest.approx(1.3)
    assert system.window_error_mv(1.5999, 1.5999, 1.5999) == 0


def test_window_error_refuses_a_swapped_window():
    with pytest.raises(system.BenchError):
        system.window_error_mv(1.5990, 1.6004, 1.5999)


def test_check_supply_refuses_a_decks_default():
    found = [("vbat_v", 3.3), ("vdig_v", 1.62)]
    system.check_supply(found, "vdig_v", 1.62, "use")
    with pytest.raises(system.BenchError):
        system.check_supply(found, "vbat_v", 2.5, "use")
    with pytest.raises(system.BenchError):
        system.check_supply([], "vbat_v", 2.5, "use")


def test_cosim_path_becomes_a_link_in_the_run_folder(tmp_path):
    target = tmp_path / "Project With Capitals" / "logic.vvp"
    target.parent.mkdir()
    target.write_text("vvp")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    text = f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{target}"] delay=1n'
    linked = system.cosim_links(text, run_folder)
    assert 'sim_args=["./cosim0.vvp"]' in linked
    assert (run_folder / "cosim0.vvp").resolve() == target.resolve()
    # a deck with no co-simulation is left as it is
    assert system.cosim_links(".param a=1", run_folder) == ".param a=1"
