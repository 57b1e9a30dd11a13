#!/usr/bin/env python3
"""Model of errors of the siatra switch, from the block runs of one corner.

The switch is three nodes (ANT, TX, RX) and ground, with 50 ohm ports:

    series arm ANT-TX, ANT-RX   on: R_on(code)      off: C_off with its series loss R_off
    shunt arm at TX, at RX      on: R_on(code)      off: C_off with its series loss R_off
    loading at ANT, TX, RX      C with its series loss R, in parallel with G (the part
                                of the node's loss that does not grow with frequency)
    TX-RX coupling              C_txrx
    L_match at ANT              L in series with R (spice/lmatch.spice), to ground

TX mode turns on the ANT-TX series arm and the RX shunt arm; RX mode the mirror.
Each mode is solved by nodal analysis, with every on arm written as a branch
current so that an arm of zero resistance stays exact, and the scattering matrix
of the three 50 ohm ports follows from one excitation per port:

    S_jk = 2 V_j / E_k - delta_jk       (E_k = 1 V behind 50 ohm at port k)

Reported against code and frequency: insertion loss -20 log|S_path,ANT|, isolation
-20 log|S_other,ANT|, return loss -20 log|S_kk| at each port, and the noise figure.
The noise figure is not simulated: it is set equal to the passive loss of the
selected path (a passive network at the reference temperature), and is labelled so.

The trim yield repeats the 25 C search of the trim logic on a fixed-seed draw of
parts: MSB first, a bit is kept while the comparator reads the replica above VTRIM,

    COMP(code) = IREP * R_rep(VG(code) + e_vg) * (1 + d_rep) > VTRIM + v_os

and a part is good when its replica lands within 10% of VTRIM / IREP.
"""
import argparse
import ast
import csv
import json
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 16
Z0_OHM = 50.0
BAND_HZ = np.linspace(0.5e9, 3e9, 26)
YIELD_WINDOW_PCT = 10.0
YIELD_SEED = 1
YIELD_PARTS = 10000
MODES = ("tx", "rx")
ANT, TX, RX = 0, 1, 2


class ModelError(Exception):
    pass


# SPICE NUMBERS AND L_MATCH

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def spice_expression(text, names):
    """A value or a {brace expression} of numbers, names, + - * /."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)

    def evaluate(node):
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -evaluate(node.operand)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        raise ModelError(f"cannot evaluate {ast.unparse(node)!r} in {text!r}")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot read the expression {text!r}") from None
    return evaluate(tree.body)


def read_lmatch(path):
    """L and R of the lmatch subcircuit, as the file draws them: one L from the
    ANT pin to an inner node and one R from there to VSS, at the default lval."""
    lines = Path(path).read_text().split("\n")
    try:
        start = next(n for n, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+lmatch\s", line))
        end = next(n for n in range(start, len(lines)) if re.match(r"(?i)^\.ends", lines[n]))
    except StopIteration:
        raise ModelError(f"{path}: no lmatch subcircuit") from None
    header = lines[start].split()
    pins = [word.lower() for word in header[2:] if "=" not in word]
    params = {}
    for word in header[2:]:
        if "=" in word:
            name, value = word.split("=", 1)
            params[name.lower()] = spice_number(value)
    if "lval" not in params:
        raise ModelError(f"{path}: lmatch has no default lval")
    elements = [line.split() for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    inductors = [words for words in elements if words[0].lower().startswith("l")]
    resistors = [words for words in elements if words[0].lower().startswith("r")]
    if len(inductors) != 1 or len(resistors) != 1 or len(elements) != 2 or len(pins) != 2:
        raise ModelError(f"{path}: lmatch is not one L in series with one R")
    inductor, resistor = inductors[0], resistors[0]
    inner = {inductor[1].lower(), inductor[2].lower()} - {pins[0]}
    if pins[0] not in (inductor[1].lower(), inductor[2].lower()) or len(inner) != 1 \
            or {resistor[1].lower(), resistor[2].lower()} != inner | {pins[1]}:
        raise ModelError(f"{path}: lmatch's L and R are not in series from {pins[0]} to {pins[1]}")
    return {"l_h": spice_expression(inductor[3], params), "r_ohm": spice_expression(resistor[3], params)}


def read_tester(path):
    """IREP and VTRIM of the trim, from the tester's .param line."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        if re.match(r"(?i)^\s*\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = spice_number(value)
    if "irep_test" not in found or "vtrim_test" not in found:
        raise ModelError(f"{path}: no irep_test and vtrim_test")
    return {"irep_a": found["irep_test"], "vtrim_v": found["vtrim_test"]}


# ELEMENTS

@dataclass(frozen=True)
class LossyC:
    """A capacitor with its loss as a series resistance: Y = jwC / (1 + jwCR)."""
    c_f: float
    r_ohm: float

    def admittance(self, omega):
        return 1j * omega * self.c_f / (1 + 1j * omega * self.c_f * self.r_ohm)

    @classmethod
    def from_admittance(cls, y, omega, name):
        """The series C and R that present y at omega."""
        if not (np.isfinite(y.real) and np.isfinite(y.imag)):
            raise ModelError(f"{name}: admittance {y} is not a number")
        if y.imag <= 0:
            raise ModelError(f"{name}: admittance {y:.4g} S is not capacitive")
        z = 1 / y
        if z.real < 0:
            raise ModelError(f"{name}: negative loss ({z.real:.4g} ohm in series)")
        return cls(c_f=-1 / (omega * z.imag), r_ohm=z.real)


@dataclass(frozen=True)
class Loading:
    """A node's loading: a lossy C in parallel with a conductance G."""
    c_f: float
    r_ohm: float
    g_s: float

    def admittance(self, omega):
        return self.g_s + LossyC(self.c_f, self.r_ohm).admittance(omega)

    @classmethod
    def from_two(cls, y_low, omega_low, y_high, omega_high, name):
        """The loading that presents y_low and y_high at two frequencies: G is the
        part of the loss that does not grow with frequency, R (in series with C)
        the part that grows as omega squared; exact at omega_high."""
        g = 0.0
        for _ in range(50):
            part = LossyC.from_admittance(y_high - g, omega_high, name)
            g_next = (y_low - part.admittance(omega_low)).real
            if abs(g_next - g) <= 1e-9 * abs(y_high):
                break
            g = g_next
        else:
            raise ModelError(f"{name}: the loss does not split into a series R and a parallel G")
        if g < 0:
            raise ModelError(f"{name}: negative parallel conductance ({g:.4g} S)")
        part = LossyC.from_admittance(y_high - g, omega_high, name)
        return cls(c_f=part.c_f, r_ohm=part.r_ohm, g_s=g)


@dataclass(frozen=True)
class Side:
    """One side of the switch (TX or RX): its two arms and its node's loading."""
    ron_series_ohm: tuple
    ron_shunt_ohm: tuple
    off_series: LossyC
    off_shunt: LossyC
    load: Loading


@dataclass(frozen=True)
class Switch:
    tx: Side
    rx: Side
    ant: Loading
    c_txrx_f: float
    lmatch: dict = None        # {"l_h", "r_ohm"}; None leaves L_match out
    z0_ohm: float = Z0_OHM


# NETWORK

def branches(switch, mode, code, omega):
    """The macro's branches in one mode: (p, q, Y) admittances, and the on arms as
    (p, q, Z) impedances; q = None is ground."""
    admittances = [(ANT, None, switch.ant.admittance(omega)), (TX, RX, 1j * omega * switch.c_txrx_f)]
    impedances = []
    for node, side, selected in ((TX, switch.tx, mode == "tx"), (RX, switch.rx, mode == "rx")):
        admittances.append((node, None, side.load.admittance(omega)))
        if selected:
            impedances.append((ANT, node, side.ron_series_ohm[code]))
            admittances.append((node, None, side.off_shunt.admittance(omega)))
        else:
            admittances.append((ANT, node, side.off_series.admittance(omega)))
            impedances.append((node, None, side.ron_shunt_ohm[code]))
    return admittances, impedances


def stamp(matrix, p, q, y):
    matrix[p, p] += y
    if q is not None:
        matrix[q, q] += y
        matrix[p, q] -= y
        matrix[q, p] -= y


def solve(switch, mode, code, freq_hz):
    """The 3 x 3 scattering matrix (ANT, TX, RX) in one mode, at one code and frequency."""
    omega = 2 * math.pi * freq_hz
    admittances, impedances = branches(switch, mode, code, omega)
    if switch.lmatch is not None:
        admittances.append((ANT, None, 1 / (switch.lmatch["r_ohm"] + 1j * omega * switch.lmatch["l_h"])))
    admittances += [(node, None, 1 / switch.z0_ohm) for node in (ANT, TX, RX)]

    # nodes, then one branch current a row for each on arm: V_p - V_q - Z I = 0
    size = 3 + len(impedances)
    matrix = np.zeros((size, size), complex)
    for p, q, y in admittances:
        stamp(matrix, p, q, y)
    for row, (p, q, z) in enumerate(impedances, start=3):
        matrix[p, row] = matrix[row, p] = 1
        if q is not None:
            matrix[q, row] = matrix[row, q] = -1
        matrix[row, row] = -z

    # 1 V behind z0 at each port in turn, as a Norton current
    sources = np.zeros((size, 3), complex)
    sources[:3, :3] = np.eye(3) / switch.z0_ohm
    voltages = np.linalg.solve(matrix, sources)[:3, :]
    return 2 * voltages - np.eye(3)


def pin_admittance(switch, mode, code, freq_hz):
    """The 3 x 3 admittance matrix of the macro's pins (ANT, TX, RX), without the
    ports and L_match."""
    admittances, impedances = branches(switch, mode, code, 2 * math.pi * freq_hz)
    if min(z for _, _, z in impedances) <= 0:
        raise ModelError("an arm of zero resistance has no admittance")
    matrix = np.zeros((3, 3), complex)
    for p, q, y in admittances + [(p, q, 1 / z) for p, q, z in impedances]:
        stamp(matrix, p, q, y)
    return matrix


def loss_db(s):
    magnitude = abs(s)
    return math.inf if magnitude == 0 else -20 * math.log10(magnitude)


def figures(switch, mode, code, freq_hz):
    """Insertion loss, isolation, return losses and noise figure (= passive loss)."""
    s = solve(switch, mode, code, freq_hz)
    path, other = (TX, RX) if mode == "tx" else (RX, TX)
    il = loss_db(s[path, ANT])
    return {"il_db": il, "iso_db": loss_db(s[other, ANT]), "rl_ant_db": loss_db(s[ANT, ANT]),
            "rl_tx_db": loss_db(s[TX, TX]), "rl_rx_db": loss_db(s[RX, RX]), "nf_db": il}


CURVE_COLUMNS = ["corner", "mode", "code", "freq_hz", "il_db", "iso_db", "rl_ant_db", "rl_tx_db", "rl_rx_db", "nf_db"]


def curves(switch, corner, freqs=BAND_HZ):
    rows = []
    for mode in MODES:
        for code in range(CODES):
            for freq in freqs:
                row = {"corner": corner, "mode": mode, "code": code, "freq_hz": float(freq)}
                row.update(figures(switch, mode, code, freq))
                rows.append(row)
    return rows


def write_curves(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CURVE_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


# PARAMETERS

def refuse_constant(name):
    raise ModelError(f"parameter file holds {name}")


def number(params, key, where, minimum=None):
    if key not in params:
        raise ModelError(f"{where}: missing {key}")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} = {value!r} is not a number")
    if minimum is not None and value < minimum:
        raise ModelError(f"{where}: {key} = {value} is below {minimum}")
    return float(value)


def table(params, key, where, count=CODES, positive=True):
    if key not in params:
        raise ModelError(f"{where}: missing {key}")
    values = params[key]
    if not isinstance(values, list) or len(values) != count:
        raise ModelError(f"{where}: {key} is not a list of {count} numbers")
    checked = tuple(number({key: value}, key, where) for value in values)
    if positive and min(checked) <= 0:
        raise ModelError(f"{where}: {key} holds a value at or below 0")
    return checked


def lossy(params, prefix, where):
    return LossyC(number(params, prefix + "_c_f", where, 0), number(params, prefix + "_r_ohm", where, 0))


def loading(params, prefix, where):
    return Loading(number(params, prefix + "_c_f", where, 0), number(params, prefix + "_r_ohm", where, 0),
                   number(params, prefix + "_g_s", where, 0))


def load_parameters(path):
    """A parameter file as a table; NaN or infinity in it is refused. switch_from and
    trim_from check each key they take."""
    try:
        params = json.loads(Path(path).read_text(), parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a table of parameters")
    return params


def switch_from(params, where="parameters"):
    """The switch of a corner's parameters: every key there, finite, and no negative
    resistance, capacitance or loss."""
    sides = {}
    for name in ("tx", "rx"):
        sides[name] = Side(
            ron_series_ohm=table(params, f"ron_series_{name}_ohm", where),
            ron_shunt_ohm=table(params, f"ron_shunt_{name}_ohm", where),
            off_series=lossy(params, f"off_series_{name}", where),
            off_shunt=lossy(params, f"off_shunt_{name}", where),
            load=loading(params, f"load_{name}", where))
    lmatch = {"l_h": number(params, "lmatch_l_h", where, 0), "r_ohm": number(params, "lmatch_r_ohm", where, 0)}
    return Switch(tx=sides["tx"], rx=sides["rx"], ant=loading(params, "load_ant", where),
                  c_txrx_f=number(params, "c_txrx_f", where, 0), lmatch=lmatch,
                  z0_ohm=number(params, "z0_ohm", where, 1e-3))


def code_of(params, where="parameters"):
    code = number(params, "code", where, 0)
    if code != int(code) or code >= CODES:
        raise ModelError(f"{where}: code {code} is not a 4-bit code")
    return int(code)


def corner_of(params, where):
    corner = params.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{where}: no corner name")
    return corner


# TRIM YIELD

@dataclass(frozen=True)
class Trim:
    """The 25 C trim of one corner: the replica and VG_ON against code, the tester."""
    rep_ron_ohm: tuple
    vg_on_v: tuple
    irep_a: float
    vtrim_v: float

    @property
    def target_ohm(self):
        return self.vtrim_v / self.irep_a


@dataclass(frozen=True)
class Spread:
    """One sigma of each error the block runs give, and the comparator's mean offset."""
    rep_sigma_pct: float
    offset_sigma_mv: float
    vg_sigma_mv: float
    offset_mean_mv: float = 0.0


def trim_from(params, where="parameters"):
    trim = Trim(rep_ron_ohm=table(params, "rep_ron_ohm", where), vg_on_v=table(params, "rep_vg_v", where),
                irep_a=number(params, "irep_a", where), vtrim_v=number(params, "vtrim_v", where))
    if trim.irep_a <= 0 or trim.vtrim_v <= 0:
        raise ModelError(f"{where}: IREP and VTRIM must be above 0")
    if np.any(np.diff(trim.vg_on_v) <= 0):
        raise ModelError(f"{where}: VG_ON does not rise with code")
    return trim


def replica_ohm(trim, vg):
    """Replica resistance at any VG_ON: log-linear between the codes, and along the
    end steps' slopes beyond them."""
    vg_table = np.asarray(trim.vg_on_v)
    log_r = np.log(np.asarray(trim.rep_ron_ohm))
    slope_low = (log_r[1] - log_r[0]) / (vg_table[1] - vg_table[0])
    slope_high = (log_r[-1] - log_r[-2]) / (vg_table[-1] - vg_table[-2])
    vg = np.asarray(vg, float)
    inside = np.interp(vg, vg_table, log_r)
    below = log_r[0] + slope_low * (vg - vg_table[0])
    above = log_r[-1] + slope_high * (vg - vg_table[-1])
    return np.exp(np.where(vg < vg_table[0], below, np.where(vg > vg_table[-1], above, inside)))


def search(read_comp):
    """The trim logic's search: MSB first, keep a bit while COMP reads 1."""
    code = 0
    for weight in (8, 4, 2, 1):
        if read_comp(code + weight):
            code += weight
    return code


def trim_parts(trim, spread, parts=YIELD_PARTS, seed=YIELD_SEED):
    """Landing code and replica error (%) of each part of the draw. VG_ON's error is
    one shift a part, the same at every code."""
    if parts < 1:
        raise ModelError("the draw needs at least one part")
    for name in ("rep_sigma_pct", "offset_sigma_mv", "vg_sigma_mv"):
        value = getattr(spread, name)
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"spread {name} = {value} is not a sigma")
    if not math.isfinite(spread.offset_mean_mv):
        raise ModelError("spread offset_mean_mv is not a number")
    generator = np.random.default_rng(seed)
    replica_error = generator.normal(0, spread.rep_sigma_pct / 100, parts)
    offset_v = generator.normal(spread.offset_mean_mv / 1000, spread.offset_sigma_mv / 1000, parts)
    vg_error_v = generator.normal(0, spread.vg_sigma_mv / 1000, parts)
    vg_table = np.asarray(trim.vg_on_v)

    def replica(code):
        return replica_ohm(trim, vg_table[code] + vg_error_v) * (1 + replica_error)

    codes = np.zeros(parts, int)
    for weight in (8, 4, 2, 1):
        trial = codes + weight
        comp = trim.irep_a * replica(trial) > trim.vtrim_v + offset_v
        codes = np.where(comp, trial, codes)
    error_pct = 100 * (replica(codes) / trim.target_ohm - 1)
    return codes, error_pct


def trim_yield(trim, spread, parts=YIELD_PARTS, seed=YIELD_SEED):
    codes, error_pct = trim_parts(trim, spread, parts, seed)
    return codes, error_pct, 100 * float(np.mean(np.abs(error_pct) <= YIELD_WINDOW_PCT))


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SPREAD_FIGURES = ("rep_ron_ohm", "rep_ron_next_ohm", "vg_v", "vg_next_v", "cmp_offset_mv")


def spread_sample(text, where):
    """The figures of one mismatch sample of the spreads deck, each exactly once."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() in SPREAD_FIGURES:
            name = match[1].lower()
            if name in found:
                raise ModelError(f"{where}: {name} printed twice")
            found[name] = float(match[2])
    missing = [name for name in SPREAD_FIGURES if name not in found]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")
    if found["vg_next_v"] <= found["vg_v"] or min(found["rep_ron_ohm"], found["rep_ron_next_ohm"]) <= 0:
        raise ModelError(f"{where}: replica or VG_ON reading out of order")
    return found


def spread_from_samples(samples):
    """One sigma of each error over the mismatch samples. The replica's own spread is
    read at the samples' mean VG_ON (log-linear between its two codes), so that the
    VG_ON error is not counted twice."""
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples are too few for a sigma")
    vg = np.array([sample["vg_v"] for sample in samples])
    vg_next = np.array([sample["vg_next_v"] for sample in samples])
    log_r = np.log([sample["rep_ron_ohm"] for sample in samples])
    log_r_next = np.log([sample["rep_ron_next_ohm"] for sample in samples])
    log_r_at_mean = log_r + (vg.mean() - vg) * (log_r_next - log_r) / (vg_next - vg)
    replica = np.exp(log_r_at_mean)
    offsets = np.array([sample["cmp_offset_mv"] for sample in samples])
    return Spread(rep_sigma_pct=100 * replica.std(ddof=1) / replica.mean(),
                  offset_sigma_mv=float(offsets.std(ddof=1)), vg_sigma_mv=1000 * float(vg.std(ddof=1)),
                  offset_mean_mv=float(offsets.mean()))


def spread_from_json(path):
    params = load_parameters(path)
    return Spread(rep_sigma_pct=number(params, "rep_sigma_pct", path, 0),
                  offset_sigma_mv=number(params, "offset_sigma_mv", path, 0),
                  vg_sigma_mv=number(params, "vg_sigma_mv", path, 0),
                  offset_mean_mv=number(params, "offset_mean_mv", path))


def write_yield(codes, error_pct, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "landing_code", "replica_err_pct"])
        for part, (code, error) in enumerate(zip(codes, error_pct)):
            writer.writerow([part, int(code), f"{error:.4f}"])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    curve = commands.add_parser("curves", help="loss, isolation, return loss and noise figure (= passive loss) "
                                               "against code, 0.5 to 3 GHz, of each corner's parameters")
    curve.add_argument("params", nargs="+", type=Path, help="parameter JSON of a corner (written by benches/model.py)")
    curve.add_argument("--out", type=Path, required=True)
    coded = commands.add_parser("codes", help="each corner's trim code at 25 C, as the block runs found it")
    coded.add_argument("params", nargs="+", type=Path)
    coded.add_argument("--out", type=Path, required=True)
    spread = commands.add_parser("yield", help="trim yield under mismatch at one corner")
    spread.add_argument("params", type=Path)
    spread.add_argument("--spread-logs", nargs="+", type=Path, help="logs of the spreads deck, one a mismatch sample")
    spread.add_argument("--spread-json", type=Path, help="or the sigmas as JSON")
    spread.add_argument("--parts", type=int, default=YIELD_PARTS)
    spread.add_argument("--seed", type=int, default=YIELD_SEED)
    spread.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "curves":
        rows = []
        for path in args.params:
            params = load_parameters(path)
            rows += curves(switch_from(params, str(path)), corner_of(params, path))
        write_curves(rows, args.out)
        print(f"curves: {len(rows)} rows in {args.out} (nf_db is set equal to the passive loss)")
        return

    if args.command == "codes":
        rows = []
        for path in args.params:
            params = load_parameters(path)
            rows.append((corner_of(params, path), code_of(params, str(path))))
        if len({corner for corner, _ in rows}) != len(rows):
            raise ModelError("a corner's parameters are given twice")
        with open(args.out, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "code"])
            writer.writerows(rows)
        print(f"codes: {len(rows)} corners in {args.out}")
        return

    params = load_parameters(args.params)
    trim = trim_from(params, str(args.params))
    if (args.spread_logs is None) == (args.spread_json is None):
        raise ModelError("give the spreads as --spread-logs or as --spread-json")
    if args.spread_logs is not None:
        samples = []
        for path in args.spread_logs:
            try:
                samples.append(spread_sample(path.read_text(), str(path)))
            except OSError as error:
                raise ModelError(f"{path}: {error.strerror}") from None
        sigmas = spread_from_samples(samples)
    else:
        sigmas = spread_from_json(args.spread_json)
    codes, error_pct, percent = trim_yield(trim, sigmas, args.parts, args.seed)
    write_yield(codes, error_pct, args.out)
    print(f"rep_sigma_pct = {sigmas.rep_sigma_pct:.4f}")
    print(f"offset_mean_mv = {sigmas.offset_mean_mv:.4f}")
    print(f"offset_sigma_mv = {sigmas.offset_sigma_mv:.4f}")
    print(f"vg_sigma_mv = {sigmas.vg_sigma_mv:.4f}")
    print(f"parts = {args.parts}")
    print(f"seed = {args.seed}")
    print(f"replica_err_min_pct = {error_pct.min():.3f}")
    print(f"replica_err_max_pct = {error_pct.max():.3f}")
    print(f"yield_pct = {percent:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"siatra model: {error}", file=sys.stderr)
        sys.exit(1)
