#!/usr/bin/env python3
"""Model bench: block runs of the drawn core at one corner, then the model of errors
at the same corner and code, against the transistors' insertion loss.

One ngspice run (benches/model_blocks.sp) makes every block run: the 25 C trim (the
operating-point search of the rf bench), the replica against code at 25 C, each arm's
small-signal resistance against code at the corner's temperature, and, at the trimmed
code in each mode, three AC runs with one 50 ohm port driven at a time. The first of
those is the rf bench's loss measurement; the three together give the Y matrix of the
macro's pins (L_match sits outside the current meters), whose pi branches give the
off arms, the TX-RX coupling and the loading of each node.
"""
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from system import BenchError, corner_supplies, one, prepare, run  # noqa: E402
import siatra_model as model  # noqa: E402

DECK = ROOT / "benches/model_blocks.sp"
LMATCH = ROOT / "spice/lmatch.spice"
TESTER = ROOT / "benches/tester.inc"
DESIGN_HZ = 2e9
LOW_HZ = 0.5e9
PORTS = ("ant", "tx", "rx")


# BLOCK-RUN LOG

def sequence(found, name, count):
    picked = [value for key, value in found if key == name]
    if len(picked) != count:
        raise BenchError(f"blocks: expected {count} '{name} = number', found {len(picked)}")
    return picked


def tables(found):
    """Replica (25 C) and arm (corner temperature) tables against code, in the
    order the deck prints them."""
    codes = list(range(model.CODES))
    if sequence(found, "rep_code", model.CODES) != codes:
        raise BenchError("blocks: the replica table is not codes 0 to 15 in order")
    if sequence(found, "arm_code", 2 * model.CODES) != codes * 2 or \
            sequence(found, "arm_txen", 2 * model.CODES) != [1] * model.CODES + [0] * model.CODES:
        raise BenchError("blocks: the arm table is not codes 0 to 15 in TX mode, then in RX mode")
    series = sequence(found, "arm_series_ohm", 2 * model.CODES)
    shunt = sequence(found, "arm_shunt_ohm", 2 * model.CODES)
    result = {
        "rep_ron_ohm": sequence(found, "rep_ron_ohm", model.CODES),
        "rep_vg_v": sequence(found, "rep_vg_v", model.CODES),
        "vg_on_v": sequence(found, "arm_vg_v", 2 * model.CODES)[:model.CODES],
        # TX mode: TX series and RX shunt on; RX mode: RX series and TX shunt on
        "ron_series_tx_ohm": series[:model.CODES],
        "ron_shunt_rx_ohm": shunt[:model.CODES],
        "ron_series_rx_ohm": series[model.CODES:],
        "ron_shunt_tx_ohm": shunt[model.CODES:],
    }
    for key, values in result.items():
        if min(values) <= 0 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"blocks: {key} holds a value that is not a positive resistance or voltage")
    return result


# PORT RUNS

def port_run(path):
    """Frequencies, pin voltages (ANT, TX, RX) and pin currents of one AC run, as
    wrdata writes them: frequency, real and imaginary part for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: cannot be read ({error})") from None
    if data.shape[1] != 18 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: not six complex vectors against frequency")
    freq = data[:, 0]
    if np.any(data[:, 0::3] != freq[:, None]):
        raise BenchError(f"{path.name}: the vectors' frequencies differ")
    vectors = data[:, 1::3] + 1j * data[:, 2::3]
    return freq, vectors[:, :3], vectors[:, 3:]


def mode_runs(folder, txen):
    """The pins' Y matrix at each frequency, and the S column of the ANT-driven run."""
    runs = [port_run(folder / f"ports_txen{txen}_{port}.txt") for port in PORTS]
    freq = runs[0][0]
    if any(len(other[0]) != len(freq) or np.any(other[0] != freq) for other in runs[1:]):
        raise BenchError(f"ports_txen{txen}: the three runs have different frequencies")
    volts = np.stack([voltages for _, voltages, _ in runs], axis=2)
    amps = np.stack([currents for _, _, currents in runs], axis=2)
    if np.any(np.abs(np.linalg.det(volts)) < 1e-12):
        raise BenchError(f"ports_txen{txen}: the three excitations are not independent")
    y = amps @ np.linalg.inv(volts)
    s_ant = 2 * volts[:, :, 0] - np.array([1, 0, 0])
    return freq, y, s_ant


def at(freq, wanted):
    found = np.flatnonzero(np.isclose(freq, wanted, rtol=1e-9))
    if len(found) != 1:
        raise BenchError(f"no AC point at {wanted:g} Hz")
    return int(found[0])


def asymmetry_pct(y):
    """How far the transistors are from reciprocal: largest |Y_ij - Y_ji| against |Y_ij|."""
    return max(100 * abs(y[i, j] - y[j, i]) / abs(y[i, j]) for i, j in ((0, 1), (0, 2), (1, 2)))


def branches(y):
    """pi branches of the reciprocal part of a pins' Y matrix: y_jk = -Y_jk between
    pins, y_j0 = sum over k of Y_jk to ground."""
    y = (y + y.T) / 2
    return {"ant_tx": -y[0, 1], "ant_rx": -y[0, 2], "tx_rx": -y[1, 2],
            "ant": y[0].sum(), "tx": y[1].sum(), "rx": y[2].sum()}


def elements(low, high, omega_low, omega, ron_shunt_tx, ron_shunt_rx):
    """The model's elements from the pins' Y matrices, {"tx": Y, "rx": Y} by mode, at a
    low frequency and at the design frequency, with the on shunt arms' resistance.

    TX mode: ANT-RX is the off RX series arm; RX's shunt is the on RX shunt arm and the
    RX loading; TX's shunt is the off TX shunt arm and the TX loading. RX mode is the
    mirror, which separates each node's loading from its off shunt arm. The loading
    takes both frequencies (its loss has a flat and a growing part); every other
    element is taken at the design frequency."""
    lo = {mode: branches(low[mode]) for mode in ("tx", "rx")}
    hi = {mode: branches(high[mode]) for mode in ("tx", "rx")}
    load_tx = model.Loading.from_two(lo["rx"]["tx"] - 1 / ron_shunt_tx, omega_low, hi["rx"]["tx"] - 1 / ron_shunt_tx,
                                     omega, "TX loading (RX mode, TX shunt on)")
    load_rx = model.Loading.from_two(lo["tx"]["rx"] - 1 / ron_shunt_rx, omega_low, hi["tx"]["rx"] - 1 / ron_shunt_rx,
                                     omega, "RX loading (TX mode, RX shunt on)")
    load_ant = model.Loading.from_two((lo["tx"]["ant"] + lo["rx"]["ant"]) / 2, omega_low,
                                      (hi["tx"]["ant"] + hi["rx"]["ant"]) / 2, omega, "ANT loading")
    c_txrx = (hi["tx"]["tx_rx"].imag + hi["rx"]["tx_rx"].imag) / 2 / omega
    if c_txrx < 0:
        raise BenchError(f"TX-RX coupling reads {c_txrx * 1e15:.3g} fF")
    return {
        "load_ant": load_ant,
        "load_tx": load_tx,
        "load_rx": load_rx,
        "off_series_rx": model.LossyC.from_admittance(hi["tx"]["ant_rx"], omega, "RX series arm off (TX mode)"),
        "off_series_tx": model.LossyC.from_admittance(hi["rx"]["ant_tx"], omega, "TX series arm off (RX mode)"),
        "off_shunt_tx": model.LossyC.from_admittance(hi["tx"]["tx"] - load_tx.admittance(omega), omega,
                                                     "TX shunt arm off (TX mode)"),
        "off_shunt_rx": model.LossyC.from_admittance(hi["rx"]["rx"] - load_rx.admittance(omega), omega,
                                                     "RX shunt arm off (RX mode)"),
        "c_txrx_f": c_txrx,
    }


def il_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def worst_form_error(pairs):
    """Largest |model - transistors| over (model, transistors) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise BenchError("no frequency to check the lumped forms at")
    return max(abs(model_db - transistor_db) for model_db, transistor_db in pairs)


def main():
    start = time.monotonic()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError(f"signoff's environment lacks {error}") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    supplies = corner_supplies(os.environ)

    # BLOCK RUNS
    found = run(prepare(DECK, header, netlist, params=supplies), folder, "blocks")
    code = one(found, "code", "trim")
    if code != int(code) or not 0 <= code < model.CODES or one(found, "code_trim", "blocks") != code:
        raise BenchError(f"trim: code {code} is not the 4-bit code that the port runs used")
    code = int(code)
    trim_fail = one(found, "trim_fail", "trim")
    table = tables(found)
    il_tran = one(found, "il_tran_db", "blocks")
    iso_tran = one(found, "iso_tran_db", "blocks")
    rl_ant_tran = one(found, "rl_ant_tran_db", "blocks")

    # PI BRANCHES
    freq_tx, y_tx, s_tx = mode_runs(folder, 1)
    freq_rx, y_rx, s_rx = mode_runs(folder, 0)
    if np.any(freq_tx != freq_rx):
        raise BenchError("TX-mode and RX-mode port runs have different frequencies")
    design, low = at(freq_tx, DESIGN_HZ), at(freq_tx, LOW_HZ)
    parts = elements({"tx": y_tx[low], "rx": y_rx[low]}, {"tx": y_tx[design], "rx": y_rx[design]},
                     2 * math.pi * LOW_HZ, 2 * math.pi * DESIGN_HZ,
                     table["ron_shunt_tx_ohm"][code], table["ron_shunt_rx_ohm"][code])

    # PARAMETERS
    params = {"corner": corner, "temp_c": temp,
              "vdd_v": supplies["vdd"], "vdig_v": supplies["vdig"], "code": code,
              "z0_ohm": model.Z0_OHM, "taken_at_hz": DESIGN_HZ, "loading_low_hz": LOW_HZ}
    params.update(table)
    for name, part in parts.items():
        if isinstance(part, (model.LossyC, model.Loading)):
            params[f"{name}_c_f"] = part.c_f
            params[f"{name}_r_ohm"] = part.r_ohm
            if isinstance(part, model.Loading):
                params[f"{name}_g_s"] = part.g_s
        else:
            params[name] = part
    lmatch = model.read_lmatch(LMATCH)
    params["lmatch_l_h"], params["lmatch_r_ohm"] = lmatch["l_h"], lmatch["r_ohm"]
    params.update(model.read_tester(TESTER))
    path = folder / "model_params.json"
    path.write_text(json.dumps(params, indent=1, allow_nan=False) + "\n")

    # MODEL AGAINST THE TRANSISTORS
    switch = model.switch_from(model.load_parameters(path), str(path))
    at_design = model.figures(switch, "tx", code, DESIGN_HZ)
    il_err = il_error_db(at_design["il_db"], il_tran)
    forms = {"il": [], "iso": [], "rl": []}
    for mode, s_ant in (("tx", s_tx), ("rx", s_rx)):
        path_pin, other_pin = (1, 2) if mode == "tx" else (2, 1)
        for index, freq in enumerate(freq_tx):
            predicted = model.figures(switch, mode, code, freq)
            forms["il"].append((predicted["il_db"], model.loss_db(s_ant[index, path_pin])))
            forms["iso"].append((predicted["iso_db"], model.loss_db(s_ant[index, other_pin])))
            forms["rl"].append((predicted["rl_ant_db"], model.loss_db(s_ant[index, 0])))
    trim = model.trim_from(params)
    code_model = model.search(lambda trial: trim.irep_a * trim.rep_ron_ohm[trial] > trim.vtrim_v)
    model.write_curves(model.curves(switch, corner), folder / "model_curves.csv")

    print(f"code = {code}")
    print(f"trim_fail = {int(trim_fail)}")
    print(f"code_model = {code_model}")
    print(f"il_err_db = {il_err:.4f}")
    print(f"il_model_db = {at_design['il_db']:.4f}")
    print(f"il_tran_db = {il_tran:.4f}")
    print(f"iso_model_db = {at_design['iso_db']:.3f}")
    print(f"iso_tran_db = {iso_tran:.3f}")
    print(f"rl_ant_model_db = {at_design['rl_ant_db']:.3f}")
    print(f"rl_ant_tran_db = {rl_ant_tran:.3f}")
    print(f"form_il_err_db = {worst_form_error(forms['il']):.4f}")
    print(f"form_iso_err_db = {worst_form_error(forms['iso']):.3f}")
    print(f"form_rl_err_db = {worst_form_error(forms['rl']):.3f}")
    print(f"y_asym_pct = {max(asymmetry_pct(y_tx[design]), asymmetry_pct(y_rx[design])):.3f}")
    print(f"ron_series_ohm = {table['ron_series_tx_ohm'][code]:.4f}")
    print(f"ron_shunt_ohm = {table['ron_shunt_rx_ohm'][code]:.4f}")
    print(f"ron_series_rf_ohm = {(1 / -y_tx[design][0, 1]).real:.4f}")
    print(f"coff_series_ff = {parts['off_series_rx'].c_f * 1e15:.3f}")
    print(f"roff_series_ohm = {parts['off_series_rx'].r_ohm:.3f}")
    print(f"coff_shunt_ff = {parts['off_shunt_tx'].c_f * 1e15:.3f}")
    print(f"roff_shunt_ohm = {parts['off_shunt_tx'].r_ohm:.3f}")
    for node in ("ant", "tx", "rx"):
        print(f"c_{node}_ff = {parts['load_' + node].c_f * 1e15:.3f}")
        print(f"r_{node}_ohm = {parts['load_' + node].r_ohm:.3f}")
        print(f"g_{node}_us = {parts['load_' + node].g_s * 1e6:.3f}")
    print(f"c_txrx_ff = {parts['c_txrx_f'] * 1e15:.4f}")
    print(f"rep_ron_ohm = {trim.rep_ron_ohm[code]:.3f}")
    print(f"model_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
