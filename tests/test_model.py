import csv
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import siatra_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
from system import values  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.json"
OPEN = model.LossyC(0.0, 0.0)
NO_LOAD = model.Loading(0.0, 0.0, 0.0)


def side(series=0.0, shunt=0.0, off_series=OPEN, off_shunt=OPEN, load=NO_LOAD):
    return model.Side(ron_series_ohm=(series,) * model.CODES, ron_shunt_ohm=(shunt,) * model.CODES,
                      off_series=off_series, off_shunt=off_shunt, load=load)


def switch(tx=None, rx=None, ant=NO_LOAD, c_txrx=0.0, lmatch=None):
    return model.Switch(tx=tx or side(), rx=rx or side(), ant=ant, c_txrx_f=c_txrx, lmatch=lmatch)


# KNOWN ANSWERS OF THE NETWORK

def test_ideal_switch_has_no_loss_and_no_leak():
    for mode in model.MODES:
        found = model.figures(switch(), mode, 8, 2e9)
        assert found["il_db"] == pytest.approx(0, abs=1e-9)
        assert found["iso_db"] > 200
        assert found["rl_ant_db"] > 200


def test_series_resistance_between_50_ohm_ports():
    for ohm in (10.0, 50.0):
        found = model.figures(switch(tx=side(series=ohm)), "tx", 3, 1e9)
        assert found["il_db"] == pytest.approx(20 * math.log10(1 + ohm / 100), abs=1e-9)
        # return loss of R in front of 50 ohm: |S11| = R / (R + 100)
        assert found["rl_ant_db"] == pytest.approx(-20 * math.log10(ohm / (ohm + 100)), abs=1e-9)
        assert found["rl_tx_db"] == pytest.approx(found["rl_ant_db"], abs=1e-9)


def test_each_mode_takes_its_own_path_both_ways():
    for tx_ohm, rx_ohm in ((10.0, 30.0), (30.0, 10.0)):
        network = switch(tx=side(series=tx_ohm), rx=side(series=rx_ohm))
        assert model.figures(network, "tx", 0, 2e9)["il_db"] == pytest.approx(20 * math.log10(1 + tx_ohm / 100))
        assert model.figures(network, "rx", 0, 2e9)["il_db"] == pytest.approx(20 * math.log10(1 + rx_ohm / 100))


def test_shunt_capacitance_textbook_loss():
    farad = 1e-12
    for freq in (0.5e9, 2e9, 3e9):
        found = model.figures(switch(tx=side(load=model.Loading(farad, 0.0, 0.0))), "tx", 0, freq)
        omega_c_25 = 2 * math.pi * freq * farad * 25
        assert found["il_db"] == pytest.approx(10 * math.log10(1 + omega_c_25 ** 2), abs=1e-9)


def test_isolation_through_an_off_arm_into_the_on_shunt():
    farad, shunt = 10e-15, 50.0
    network = switch(rx=side(shunt=shunt, off_series=model.LossyC(farad, 0.0)))
    found = model.figures(network, "tx", 0, 2e9)
    # ANT and TX joined, RX held by the shunt and its port: two node equations
    y = 2j * math.pi * 2e9 * farad
    g_rx = 1 / shunt + 1 / 50
    v_ant = 0.02 / (0.04 + y * g_rx / (y + g_rx))
    v_rx = v_ant * y / (y + g_rx)
    assert found["iso_db"] == pytest.approx(-20 * math.log10(abs(2 * v_rx)), abs=1e-9)
    assert 49.5 < found["iso_db"] < 50.5


def test_lmatch_resonates_the_ant_capacitance():
    henry, ohm, freq = 4.7e-9, 2.0, 2e9
    omega = 2 * math.pi * freq
    # C that cancels the susceptance of R + jwL; what is left is R / (R^2 + w^2 L^2)
    farad = henry / (ohm ** 2 + (omega * henry) ** 2)
    conductance = ohm / (ohm ** 2 + (omega * henry) ** 2)
    network = switch(ant=model.Loading(farad, 0.0, 0.0), lmatch={"l_h": henry, "r_ohm": ohm})
    found = model.figures(network, "tx", 0, freq)
    assert found["il_db"] == pytest.approx(20 * math.log10(1 + 25 * conductance), abs=1e-9)
    assert found["rl_ant_db"] == pytest.approx(-20 * math.log10(25 * conductance / (1 + 25 * conductance)), abs=1e-9)
    assert model.figures(network, "tx", 0, 1e9)["il_db"] > 1


def test_noise_figure_is_the_passive_loss():
    found = model.figures(switch(tx=side(series=8.0), rx=side(series=12.0)), "rx", 0, 2e9)
    assert found["nf_db"] == found["il_db"] == pytest.approx(20 * math.log10(1.12))


def test_pin_admittance_refuses_an_ideal_arm():
    with pytest.raises(model.ModelError):
        model.pin_admittance(switch(), "tx", 0, 2e9)


# ELEMENT FORMS

def test_lossy_capacitor_round_trip_and_refusals():
    omega = 2 * math.pi * 2e9
    part = model.LossyC(68e-15, 24.0)
    back = model.LossyC.from_admittance(part.admittance(omega), omega, "arm")
    assert back.c_f == pytest.approx(68e-15, rel=1e-12)
    assert back.r_ohm == pytest.approx(24.0, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.LossyC.from_admittance(-1j * 1e-3, omega, "inductive")
    with pytest.raises(model.ModelError):
        model.LossyC.from_admittance(complex(-1e-5, 1e-3), omega, "gain")
    with pytest.raises(model.ModelError):
        model.LossyC.from_admittance(complex(float("nan"), 1e-3), omega, "nan")


def test_loading_splits_its_loss_into_flat_and_growing_parts():
    low, high = 2 * math.pi * 0.5e9, 2 * math.pi * 2e9
    for part in (model.Loading(1.03e-12, 0.47, 84e-6), model.Loading(383e-15, 2.6, 5e-6)):
        back = model.Loading.from_two(part.admittance(low), low, part.admittance(high), high, "node")
        assert back.c_f == pytest.approx(part.c_f, rel=1e-9)
        assert back.r_ohm == pytest.approx(part.r_ohm, rel=1e-6)
        assert back.g_s == pytest.approx(part.g_s, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.Loading.from_two(complex(1e-5, 1.6e-3), low, complex(1e-5 + 3e-4, 6.4e-3), high, "negative g")


# PI DECOMPOSITION OF THE PINS' Y MATRIX

def known_switch(swapped):
    tx = side(series=8.2, shunt=25.4, off_series=model.LossyC(67e-15, 24.0), off_shunt=model.LossyC(54e-15, 39.0),
              load=model.Loading(383e-15, 2.6, 59e-6))
    rx = side(series=8.3, shunt=26.1, off_series=model.LossyC(71e-15, 18.0), off_shunt=model.LossyC(49e-15, 44.0),
              load=model.Loading(401e-15, 3.1, 47e-6))
    if swapped:
        tx, rx = rx, tx
    return switch(tx=tx, rx=rx, ant=model.Loading(1.03e-12, 0.47, 84e-6), c_txrx=1.2e-15)


@pytest.mark.parametrize("swapped", [False, True])
def test_elements_come_back_from_the_pins_y_matrices(swapped):
    network = known_switch(swapped)
    low = {mode: model.pin_admittance(network, mode, 5, 0.5e9) for mode in model.MODES}
    high = {mode: model.pin_admittance(network, mode, 5, 2e9) for mode in model.MODES}
    parts = bench.elements(low, high, 2 * math.pi * 0.5e9, 2 * math.pi * 2e9,
                           network.tx.ron_shunt_ohm[5], network.rx.ron_shunt_ohm[5])
    expected = {"load_ant": network.ant, "load_tx": network.tx.load, "load_rx": network.rx.load,
                "off_series_tx": network.tx.off_series, "off_series_rx": network.rx.off_series,
                "off_shunt_tx": network.tx.off_shunt, "off_shunt_rx": network.rx.off_shunt}
    for name, part in expected.items():
        assert parts[name].c_f == pytest.approx(part.c_f, rel=1e-9), name
        assert parts[name].r_ohm == pytest.approx(part.r_ohm, rel=1e-6), name
    for name in ("load_ant", "load_tx", "load_rx"):
        assert parts[name].g_s == pytest.approx(expected[name].g_s, rel=1e-6), name
    assert parts["c_txrx_f"] == pytest.approx(1.2e-15, rel=1e-9)


def test_elements_refuse_a_shunt_arm_read_too_low():
    network = known_switch(False)
    low = {mode: model.pin_admittance(network, mode, 5, 0.5e9) for mode in model.MODES}
    high = {mode: model.pin_admittance(network, mode, 5, 2e9) for mode in model.MODES}
    # an on resistance 1% low leaves the TX loading a negative loss
    with pytest.raises(model.ModelError):
        bench.elements(low, high, 2 * math.pi * 0.5e9, 2 * math.pi * 2e9, 0.99 * network.tx.ron_shunt_ohm[5],
                       network.rx.ron_shunt_ohm[5])


def write_port_runs(folder, txen, y, freqs):
    rng = np.random.default_rng(3)
    for column, port in enumerate(bench.PORTS):
        rows = []
        for index, freq in enumerate(freqs):
            volts = np.full(3, 0.05 + 0.01j)
            volts[column] = 0.5 + 0.1j
            volts = volts + 0.01 * rng.standard_normal(3)
            amps = y[index] @ volts
            row = []
            for value in list(volts) + list(amps):
                row += [freq, value.real, value.imag]
            rows.append(" ".join(f"{number:.15e}" for number in row))
        (folder / f"ports_txen{txen}_{port}.txt").write_text("\n".join(rows) + "\n")


def test_port_runs_give_back_the_y_matrix(tmp_path):
    network = known_switch(False)
    freqs = [0.5e9, 2e9]
    y = [model.pin_admittance(network, "tx", 5, freq) for freq in freqs]
    write_port_runs(tmp_path, 1, y, freqs)
    freq, found, s_ant = bench.mode_runs(tmp_path, 1)
    assert list(freq) == freqs
    assert np.allclose(found, y, rtol=1e-9, atol=1e-12)
    assert bench.at(freq, 2e9) == 1
    with pytest.raises(bench.BenchError):
        bench.at(freq, 1e9)


def test_port_runs_refuse_garbled_or_missing_files(tmp_path):
    network = known_switch(False)
    write_port_runs(tmp_path, 1, [model.pin_admittance(network, "tx", 5, 2e9)] * 2, [0.5e9, 2e9])
    text = (tmp_path / "ports_txen1_tx.txt").read_text().split("\n")
    (tmp_path / "ports_txen1_tx.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in text))
    with pytest.raises(bench.BenchError):
        bench.mode_runs(tmp_path, 1)
    (tmp_path / "ports_txen1_tx.txt").write_text("no numbers here\n")
    with pytest.raises(bench.BenchError):
        bench.mode_runs(tmp_path, 1)
    (tmp_path / "ports_txen1_tx.txt").unlink()
    with pytest.raises(bench.BenchError):
        bench.mode_runs(tmp_path, 1)


# BENCH LOG AND FIGURES

def block_log():
    lines = ["code = 8", "trim_fail = 0"]
    for code in range(model.CODES):
        lines += [f"rep_code = {code}", f"rep_ron_ohm = {500 - 20 * code}",
                  f"rep_vg_v = {1.2 + 0.04 * code}"]
    for txen in (1, 0):
        for code in range(model.CODES):
            lines += [f"arm_txen = {txen}", f"arm_code = {code}", f"arm_vg_v = {1.2 + 0.04 * code}",
                      f"arm_series_ohm = {12 - 0.3 * code + txen}", f"arm_shunt_ohm = {38 - code + 2 * txen}"]
    return "\n".join(lines) + "\n"


def test_block_tables_come_in_mode_order():
    found = bench.tables(values(block_log()))
    assert found["ron_series_tx_ohm"][0] == 13 and found["ron_series_rx_ohm"][0] == 12
    assert found["ron_shunt_rx_ohm"][3] == 37 and found["ron_shunt_tx_ohm"][3] == 35
    assert found["rep_ron_ohm"][15] == 200


def test_block_tables_refuse_a_garbled_log():
    text = block_log()
    for broken in (text.replace("rep_ron_ohm = 480\n", "rep_ron_ohm = 480.0.1\n"),
                   text.replace("arm_code = 7\n", "arm_code = 8\n", 1),
                   text.replace("arm_shunt_ohm = 38", "arm_shunt_ohm = -38", 1),
                   text.split("arm_txen = 0")[0]):
        with pytest.raises(bench.BenchError):
            bench.tables(values(broken))


def test_model_error_is_a_magnitude_either_way():
    assert bench.il_error_db(1.0, 0.9) == pytest.approx(0.1)
    assert bench.il_error_db(0.9, 1.0) == pytest.approx(0.1)


def test_worst_form_error_wherever_it_sits():
    assert bench.worst_form_error([(1.3, 1.0), (1.0, 1.05), (2.0, 2.0)]) == pytest.approx(0.3)
    assert bench.worst_form_error([(2.0, 2.0), (1.0, 1.05), (1.0, 1.3)]) == pytest.approx(0.3)
    with pytest.raises(bench.BenchError):
        bench.worst_form_error([])


def test_asymmetry_reads_either_direction():
    y = np.array([[1, -0.1, -0.01], [-0.1, 1, 0], [-0.0101, 0, 1]], complex)
    y[1, 2] = y[2, 1] = -1e-3
    assert bench.asymmetry_pct(y) == pytest.approx(1.0)
    assert bench.asymmetry_pct(y.T) == pytest.approx(100 * 0.0001 / 0.0101)


def test_bench_fails_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=ROOT)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


# PARAMETER FILES

def test_the_tt_case_reproduces_its_bench_figure():
    params = model.load_parameters(CASE)
    found = model.figures(model.switch_from(params), "tx", model.code_of(params), 2e9)
    # the model bench printed il_model_db = 0.9974 for this file (transistors 0.9932)
    assert found["il_db"] == pytest.approx(0.9974, abs=1e-4)


def write_case(tmp_path, change):
    params = json.loads(CASE.read_text())
    change(params)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


@pytest.mark.parametrize("change", [
    lambda p: p.pop("off_series_rx_c_f"),
    lambda p: p.update(load_tx_c_f=-1e-15),
    lambda p: p.update(load_ant_g_s=-1e-6),
    lambda p: p.update(lmatch_r_ohm="2.95"),
    lambda p: p["ron_series_tx_ohm"].pop(),
    lambda p: p["ron_shunt_rx_ohm"].__setitem__(3, 0.0),
])
def test_a_garbled_parameter_file_is_refused(tmp_path, change):
    with pytest.raises(model.ModelError):
        model.switch_from(model.load_parameters(write_case(tmp_path, change)))


def test_nan_and_broken_json_are_refused(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text().replace('"c_txrx_f": ', '"c_txrx_f": NaN, "spare": ', 1))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)
    path.write_text(CASE.read_text()[:-20])
    with pytest.raises(model.ModelError):
        model.load_parameters(path)
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_code_must_be_a_4_bit_code(tmp_path):
    for code in (16, 7.5, -1):
        with pytest.raises(model.ModelError):
            model.code_of(model.load_parameters(write_case(tmp_path, lambda p: p.update(code=code))))


def test_lmatch_and_tester_come_from_their_files(tmp_path):
    lmatch = model.read_lmatch(ROOT / "spice/lmatch.spice")
    assert lmatch["l_h"] == pytest.approx(4.7e-9)
    assert lmatch["r_ohm"] == pytest.approx(2 * math.pi * 2e9 * 4.7e-9 / 20, rel=1e-6)
    assert model.read_tester(ROOT / "benches/tester.inc") == {"irep_a": pytest.approx(1.424e-3), "vtrim_v": 0.25}
    parallel = tmp_path / "lmatch.spice"
    parallel.write_text(".subckt lmatch ANT VSS lval=4.7n\nl1 ANT VSS {lval}\nr1 ANT VSS 3\n.ends lmatch\n")
    with pytest.raises(model.ModelError):
        model.read_lmatch(parallel)
    parallel.write_text(".subckt lmatch ANT VSS lval=4.7n\nl1 ANT mid {lval}\nr1 mid VSS {os.system(1)}\n.ends\n")
    with pytest.raises(model.ModelError):
        model.read_lmatch(parallel)


def test_spice_numbers():
    assert model.spice_number("4.7n") == pytest.approx(4.7e-9)
    assert model.spice_number("10meg") == pytest.approx(1e7)
    assert model.spice_number("1.424m") == pytest.approx(1.424e-3)
    with pytest.raises(model.ModelError):
        model.spice_number("4.7.1n")


def test_curves_command_writes_every_code_and_frequency(tmp_path):
    out = tmp_path / "curves.csv"
    model.main(["curves", str(CASE), "--out", str(out)])
    with open(out) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0].keys()) == model.CURVE_COLUMNS
    assert len(rows) == 2 * model.CODES * len(model.BAND_HZ)
    picked = [row for row in rows if row["mode"] == "tx" and row["code"] == "8" and float(row["freq_hz"]) == 2e9]
    assert len(picked) == 1 and float(picked[0]["il_db"]) == pytest.approx(0.9974, abs=1e-3)
    assert all(row["nf_db"] == row["il_db"] for row in rows)


def test_codes_command_lists_each_corner_once(tmp_path):
    other = json.loads(CASE.read_text())
    other["corner"], other["code"] = "ff_hot", 5
    second = tmp_path / "ff_hot.json"
    second.write_text(json.dumps(other))
    out = tmp_path / "codes.csv"
    model.main(["codes", str(CASE), str(second), "--out", str(out)])
    assert out.read_text().split() == ["corner,code", "tt,8", "ff_hot,5"]
    with pytest.raises(model.ModelError, match="twice"):
        model.main(["codes", str(CASE), str(CASE), "--out", str(out)])
    other["code"] = 16
    second.write_text(json.dumps(other))
    with pytest.raises(model.ModelError, match="4-bit"):
        model.main(["codes", str(second), "--out", str(out)])


def test_command_line_exits_non_zero_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model/siatra_model.py"), "curves", str(tmp_path / "none.json"),
                           "--out", str(tmp_path / "c.csv")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "none.json" in done.stderr


# TRIM YIELD

def trim(step_pct=4.0, first=1.10):
    """A replica that starts 10% high and falls by step_pct a code at 40 mV a code."""
    target = 0.25 / 1.424e-3
    ohms = tuple(target * first * (1 - step_pct / 100) ** code for code in range(model.CODES))
    return model.Trim(rep_ron_ohm=ohms, vg_on_v=tuple(1.2 + 0.04 * code for code in range(model.CODES)),
                      irep_a=1.424e-3, vtrim_v=0.25)


NO_SPREAD = model.Spread(0.0, 0.0, 0.0)


def test_search_keeps_a_bit_while_comp_reads_one():
    assert model.search(lambda code: code <= 8) == 8
    assert model.search(lambda code: code <= 3) == 3
    assert model.search(lambda code: True) == 15
    assert model.search(lambda code: False) == 0


def test_zero_spread_lands_every_part_on_the_nominal_code():
    codes, errors, percent = model.trim_yield(trim(), NO_SPREAD, parts=50)
    # 1.10 * 0.96^k stays above target up to k = 2 (1.0138), code 3 is below
    assert set(codes) == {2}
    assert np.allclose(errors, 100 * (1.10 * 0.96 ** 2 - 1))
    assert percent == 100


def test_zero_spread_outside_the_window_yields_nothing():
    _, errors, percent = model.trim_yield(trim(step_pct=12.0, first=1.30), NO_SPREAD, parts=20)
    # 1.30 * 0.88^2 = 1.0067 lands; 1.30 * 0.88 = 1.144 is the code before
    assert percent == 100 and np.allclose(errors, 0.672)
    _, errors, percent = model.trim_yield(trim(step_pct=12.0, first=1.13), NO_SPREAD, parts=20)
    assert percent == 0 and np.allclose(errors, 13.0)


def test_comparator_offset_moves_the_landing_its_own_way():
    # code 2 reads 1.4% above target (3.4 mV), code 3 2.7% below (6.7 mV): an offset
    # of +8 mV asks for more, so the search stops a code early; -8 mV takes code 3
    for mean_mv, landing in ((8.0, 1), (-8.0, 3), (0.0, 2)):
        codes, _, _ = model.trim_yield(trim(), model.Spread(0.0, 0.0, 0.0, offset_mean_mv=mean_mv), parts=5)
        assert set(codes) == {landing}


def test_draw_repeats_with_its_seed():
    spread = model.Spread(rep_sigma_pct=2.0, offset_sigma_mv=1.0, vg_sigma_mv=4.0)
    first = model.trim_parts(trim(), spread, parts=200, seed=11)
    again = model.trim_parts(trim(), spread, parts=200, seed=11)
    other = model.trim_parts(trim(), spread, parts=200, seed=12)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])
    assert len(set(first[0])) > 1


def test_spread_refuses_a_negative_sigma():
    with pytest.raises(model.ModelError):
        model.trim_parts(trim(), model.Spread(-1.0, 0.0, 0.0), parts=5)
    with pytest.raises(model.ModelError):
        model.trim_parts(trim(), NO_SPREAD, parts=0)


def test_replica_between_codes_and_beyond_the_ends():
    table = trim()
    assert model.replica_ohm(table, 1.2 + 0.04 * 5) == pytest.approx(table.rep_ron_ohm[5])
    between = model.replica_ohm(table, 1.22)
    assert between == pytest.approx(math.sqrt(table.rep_ron_ohm[0] * table.rep_ron_ohm[1]))
    assert model.replica_ohm(table, 1.16) == pytest.approx(table.rep_ron_ohm[0] / 0.96)
    assert model.replica_ohm(table, 1.84) == pytest.approx(table.rep_ron_ohm[15] * 0.96)


def spread_log(rep=180.0, rep_next=172.0, vg=1.52, vg_next=1.56, offset=0.5):
    return (f"noise\nrep_ron_next_ohm = {rep_next}\nvg_next_v = {vg_next}\nrep_ron_ohm = {rep}\n"
            f"vg_v = {vg}\nvg_err_pct = 0\ncmp_offset_mv = {offset}\n")


def test_spread_samples_and_their_sigmas():
    slope = math.log(172.0 / 180.0) / 0.04
    samples = []
    for shift, offset in ((-0.004, 1.0), (0.0, -1.0), (0.004, 0.0)):
        # each replica only moved along its own slope by its VG_ON error
        rep = 180.0 * math.exp(slope * shift)
        samples.append(model.spread_sample(spread_log(rep, 172.0 * math.exp(slope * shift), 1.52 + shift,
                                                      1.56 + shift, offset), "sample"))
    sigmas = model.spread_from_samples(samples)
    assert sigmas.rep_sigma_pct == pytest.approx(0, abs=1e-9)
    assert sigmas.vg_sigma_mv == pytest.approx(4.0)
    assert sigmas.offset_sigma_mv == pytest.approx(1.0)
    assert sigmas.offset_mean_mv == pytest.approx(0.0)


def test_spread_sample_refuses_a_garbled_log():
    for text in (spread_log().replace("cmp_offset_mv = 0.5", "cmp_offset_mv = 0.5.1"),
                 spread_log().replace("vg_v = 1.52\n", ""),
                 spread_log() + "rep_ron_ohm = 181\n",
                 spread_log(vg_next=1.50)):
        with pytest.raises(model.ModelError):
            model.spread_sample(text, "sample")
    with pytest.raises(model.ModelError):
        model.spread_from_samples([model.spread_sample(spread_log(), "sample")] * 2)


def test_yield_command(tmp_path):
    spread = tmp_path / "spread.json"
    spread.write_text(json.dumps({"rep_sigma_pct": 0, "offset_sigma_mv": 0, "vg_sigma_mv": 0, "offset_mean_mv": 0}))
    out = tmp_path / "yield.csv"
    done = subprocess.run([sys.executable, str(ROOT / "model/siatra_model.py"), "yield", str(CASE),
                           "--spread-json", str(spread), "--parts", "40", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "yield_pct = 100.00" in done.stdout
    with open(out) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0].keys()) == ["part", "landing_code", "replica_err_pct"]
    # the tt case lands on code 8, 3.58% above 175.56 ohm
    assert {row["landing_code"] for row in rows} == {"8"}
    assert float(rows[0]["replica_err_pct"]) == pytest.approx(100 * (181.848 * 1.424e-3 / 0.25 - 1), abs=1e-3)
    logs = [tmp_path / f"sample{n}.log" for n in range(3)]
    for n, path in enumerate(logs):
        path.write_text(spread_log(offset=n))
    logs[1].write_text(spread_log().replace("cmp_offset_mv", "offset"))
    done = subprocess.run([sys.executable, str(ROOT / "model/siatra_model.py"), "yield", str(CASE),
                           "--spread-logs", *map(str, logs), "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 1 and "sample1.log" in done.stderr
