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
