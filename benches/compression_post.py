#!/usr/bin/env python3
"""Compression bench measurements: P1dB, HD2, off-stack peaks, terminal voltages, ESD conduction."""
import glob
import itertools
import math
import os
import re
import sys

import numpy as np

F0 = 2e9
R_PORT = 50.0
HD2_DBM = 5.0
STRESS_DBM = 10.0
RATED_DBM = 16.0
SMALL_SIGNAL_LEVELS = 3

# Off stacks in TX mode, top node to bottom node; "0" is ground
OFF_STACKS = {
    "rx_series": (["ant", "rs_n1", "rs_n2", "rs_n3", "rx"], ["rs_g1", "rs_g2", "rs_g3", "rs_g4"]),
    "tx_shunt": (["tx", "ts_n1", "ts_n2", "ts_n3", "0"], ["ts_g1", "ts_g2", "ts_g3", "ts_g4"]),
}

# Off devices' channel currents, drain to source, in stack order
OFF_CURRENTS = {
    "rx_series": ["rs_i1", "rs_i2", "rs_i3", "rs_i4"],
    "tx_shunt": ["ts_i1", "ts_i2", "ts_i3", "ts_i4"],
}

# Every arm device's terminals, columns ARM + K + _d, _g, _s, _b
ARMS = ("tx_series", "rx_series", "tx_shunt", "rx_shunt")
TERMINALS = ("d", "g", "s", "b")
TERMINAL_COLUMNS = [f"{arm}{k}_{t}" for arm in ARMS for k in range(1, 5) for t in TERMINALS]

# ESD diodes: anode, cathode, currents (anode to cathode); the ground string's diodes
# carry their sidewall as a diode of its own beside them
ESD_DIODES = {
    "gnd_d1": ("0", "eg_1", ("ig_1", "igs_1")),
    "gnd_d2": ("eg_1", "eg_2", ("ig_2", "igs_2")),
    "gnd_d3": ("eg_2", "eg_3", ("ig_3", "igs_3")),
    "gnd_d4": ("eg_3", "ant", ("ig_4", "igs_4")),
    "vbat_d1": ("ant", "ev_1", ("iv_1",)),
    "vbat_d2": ("ev_1", "ev_2", ("iv_2",)),
    "vbat_d3": ("ev_2", "ev_3", ("iv_3",)),
    "vbat_d4": ("ev_3", "vbat", ("iv_4",)),
}


class DataError(Exception):
    pass


# READING

def read_level(path):
    """One wrdata window: a header of names, then rows of numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: garbled row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite values")
    columns = dict(zip(names, data.T))
    columns["time"] = columns.pop(names[0])
    columns["0"] = np.zeros(len(data))
    return columns


def whole_periods(t, f):
    """Checks a uniform window of whole periods; returns the period count."""
    if len(t) < 8:
        raise DataError("window too short")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise DataError("time is not uniform")
    span = len(t) * np.mean(step)
    periods = span * f
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise DataError(f"window holds {periods:.4f} periods, not a whole number")
    return int(round(periods))


# SIGNAL MEASURES

def dft_bin(t, x, f):
    """Complex peak amplitude of x at f, over a window of whole periods."""
    whole_periods(t, f)
    return 2.0 / len(t) * np.sum(x * np.exp(-2j * math.pi * f * t))


def mean_over_periods(t, x, f):
    whole_periods(t, f)
    return float(np.mean(x))


def dbm_from_peak(v_peak, r=R_PORT):
    power = v_peak ** 2 / (2 * r)
    if power <= 0:
        raise DataError("zero output power")
    return 10 * math.log10(power / 1e-3)


def available_dbm(source_peak, r=R_PORT):
    """Available power of a source of open-circuit peak source_peak behind r."""
    return dbm_from_peak(source_peak / 2, r)


def p1db(pin, pout, small_signal=SMALL_SIGNAL_LEVELS):
    """Input 1 dB point against the small-signal line (slope 1 through the lowest levels).

    Returns (p1db_dbm, small-signal gain, compression at the top level, reached)."""
    pin = np.asarray(pin, float)
    pout = np.asarray(pout, float)
    if len(pin) < small_signal + 2 or len(pin) != len(pout):
        raise DataError("too few levels for a compression fit")
    if np.any(np.diff(pin) <= 0):
        raise DataError("input levels do not rise")
    gain = pout - pin
    gain_ss = float(np.mean(gain[:small_signal]))
    if np.ptp(gain[:small_signal]) > 0.2:
        raise DataError("the lowest levels are already compressed or noisy")
    compression = gain_ss - gain
    for k in range(small_signal, len(pin)):
        if compression[k] >= 1.0:
            c0, c1 = compression[k - 1], compression[k]
            p = pin[k - 1] + (1.0 - c0) * (pin[k] - pin[k - 1]) / (c1 - c0)
            return float(p), gain_ss, float(compression[-1]), True
    return float(pin[-1]), gain_ss, float(compression[-1]), False


def first_compressed(pin, pout, small_signal=SMALL_SIGNAL_LEVELS):
    """Index of the first level compressed by 1 dB or more."""
    gain = np.asarray(pout, float) - np.asarray(pin, float)
    compression = float(np.mean(gain[:small_signal])) - gain
    for k in range(small_signal, len(gain)):
        if compression[k] >= 1.0:
            return k
    raise DataError("no level is compressed by 1 dB")


def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise DataError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def off_stack_peaks(columns):
    """Peak |Vds| and peak Vgs (gate above the lower of its two terminals) of each off device."""
    vds, vgs = {}, {}
    for stack, (nodes, gates) in OFF_STACKS.items():
        for k, gate in enumerate(gates):
            top, bottom = columns[nodes[k]], columns[nodes[k + 1]]
            vds[f"{stack}_m{k + 1}"] = float(np.max(np.abs(top - bottom)))
            vgs[f"{stack}_m{k + 1}"] = float(np.max(columns[gate] - np.minimum(top, bottom)))
    return vds, vgs


def swing_shares(columns):
    """Each off device's peak |Vds| as a share of its whole stack's peak swing."""
    shares = {}
    for stack, (nodes, _) in OFF_STACKS.items():
        whole = float(np.max(np.abs(columns[nodes[0]] - columns[nodes[-1]])))
        if whole <= 0:
            raise DataError(f"no swing across {stack}")
        for k in range(len(nodes) - 1):
            shares[f"{stack}_m{k + 1}"] = float(np.max(np.abs(columns[nodes[k]] - columns[nodes[k + 1]]))) / whole
    return shares


def terminal_peaks(columns):
    """Peak |V| between each pair of every arm device's drain, gate, source and body."""
    peaks = {}
    for arm in ARMS:
        for k in range(1, 5):
            for a, b in itertools.combinations(TERMINALS, 2):
                swing = columns[f"{arm}{k}_{a}"] - columns[f"{arm}{k}_{b}"]
                peaks[f"{arm}_m{k}_v{a}{b}"] = float(np.max(np.abs(swing)))
    return peaks


def at_input(pin, values, target):
    """Value at input level target, linear in dBm between the two levels around it."""
    pin = np.asarray(pin, float)
    if not pin[0] <= target <= pin[-1]:
        raise DataError(f"{target:.2f} dBm lies outside the sweep")
    return float(np.interp(target, pin, np.asarray(values, float)))


def conduction_peaks(columns):
    """Peak channel current of the off stacks and peak forward current of each ESD string."""
    stacks = {stack: max(float(np.max(np.abs(columns[name]))) for name in names)
              for stack, names in OFF_CURRENTS.items()}
    strings = {}
    for name, (_, _, amps) in ESD_DIODES.items():
        string = name.split("_")[0]
        strings[string] = max(strings.get(string, 0.0), float(np.max(sum(columns[one] for one in amps))))
    return stacks, strings


def esd_figures(columns, f=F0):
    """Mean current (whole periods, anode to cathode) and peak forward voltage of each diode."""
    current, forward = {}, {}
    for name, (anode, cathode, amps) in ESD_DIODES.items():
        current[name] = mean_over_periods(columns["time"], sum(columns[one] for one in amps), f)
        forward[name] = float(np.max(columns[anode] - columns[cathode]))
    return current, forward


# MAIN

def level_files(folder):
    files = glob.glob(os.path.join(folder, "compression_level_*.dat"))
    indexed = []
    for path in files:
        match = re.search(r"compression_level_(\d+)\.dat$", path)
        if match:
            indexed.append((int(match.group(1)), path))
    indexed.sort()
    if not indexed:
        raise DataError(f"no compression_level_*.dat in {folder}")
    if [k for k, _ in indexed] != list(range(len(indexed))):
        raise DataError("level files are not numbered 0..N-1")
    return [path for _, path in indexed]


def pick_level(pin, target, tolerance=0.1):
    k = int(np.argmin(np.abs(np.asarray(pin) - target)))
    if abs(pin[k] - target) > tolerance:
        raise DataError(f"no level at {target} dBm")
    return k


def measure(folder, terminals=True):
    """Every figure of the run; terminals=False leaves out the arm terminals (older runs)."""
    levels = [read_level(path) for path in level_files(folder)]
    pin, pout, hd2 = [], [], []
    for columns in levels:
        for name in ("ant", "amp"):
            if name not in columns:
                raise DataError(f"column {name} missing")
        amp = columns["amp"]
        if np.ptp(amp) > 1e-6 * max(abs(np.mean(amp)), 1e-12):
            raise DataError("source amplitude moves inside a window")
        pin.append(available_dbm(float(np.mean(amp))))
        h1 = dft_bin(columns["time"], columns["ant"], F0)
        h2 = dft_bin(columns["time"], columns["ant"], 2 * F0)
        pout.append(dbm_from_peak(abs(h1)))
        hd2.append(20 * math.log10(max(abs(h2), 1e-30) / abs(h1)))
    point, gain_ss, top_compression, reached = p1db(pin, pout)
    if not reached:
        raise DataError(f"no 1 dB compression up to {pin[-1]:.1f} dBm ({top_compression:.3f} dB there)")
    figures = {"p1db_dbm": point, "gain_ss_db": abs(gain_ss), "comp_at_top_db": top_compression}
    figures["hd2_dbc"] = hd2[pick_level(pin, HD2_DBM)]

    stress = levels[pick_level(pin, STRESS_DBM)]
    needed = [n for stack in OFF_STACKS.values() for group in stack for n in group] + \
        [n for a, c, amps in ESD_DIODES.values() for n in (a, c, *amps)] + [n for names in OFF_CURRENTS.values() for n in names] + \
        (TERMINAL_COLUMNS if terminals else [])
    for columns in levels:
        for name in needed:
            if name not in columns:
                raise DataError(f"column {name} missing")
    vds, vgs = off_stack_peaks(stress)
    current, forward = esd_figures(stress)
    for device in vds:
        figures[f"vds_{device}_v"] = vds[device]
        figures[f"vgs_{device}_v"] = vgs[device]
    figures["vds_off_max_v"] = worst(vds)[1]
    figures["vgs_off_max_v"] = worst(vgs)[1]
    magnitude = {name: abs(value) for name, value in current.items()}
    figures["esd_cond_ua"] = worst(magnitude)[1] * 1e6
    figures["esd_vf_max_v"] = worst(forward)[1]
    shares = swing_shares(stress)
    for device, share in shares.items():
        figures[f"share_{device}_pct"] = 100 * share
    figures["off_share_max_pct"] = 100 * worst(shares)[1]
    figures["off_share_min_pct"] = 100 * min(shares.values())

    # Terminal voltages at the rated input and at P1dB
    worst_rated = (None, None)
    if terminals:
        peaks = [terminal_peaks(columns) for columns in levels]
        worst_rated = worst(peaks[pick_level(pin, RATED_DBM)])
        figures["term_max_rated_v"] = worst_rated[1]
        figures["term_max_p1db_v"] = at_input(pin, [worst(level)[1] for level in peaks], point)

    # What compresses first: the larger conduction at the first compressed level
    stacks, strings = conduction_peaks(levels[first_compressed(pin, pout)])
    for name, amps in {**stacks, **strings}.items():
        figures[f"peak_{name}_ma_at_p1db"] = 1e3 * amps
    limiter = worst({**{f"off stack {k}": v for k, v in stacks.items()}, **{f"esd string {k}": v for k, v in strings.items()}})
    return figures, pin, pout, limiter[0], worst_rated[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, pin, pout, limiter, stressed = measure(folder)
    except (DataError, KeyError) as error:
        print(f"compression_post: {error}", file=sys.stderr)
        return 1
    for k, (p_in, p_out) in enumerate(zip(pin, pout)):
        print(f"level {k}: input {p_in:.2f} dBm, output {p_out:.3f} dBm")
    print(f"1 dB compression is set by the {limiter}, which conducts most at the first compressed level")
    print(f"largest terminal voltage at {RATED_DBM:+.0f} dBm: {stressed}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
