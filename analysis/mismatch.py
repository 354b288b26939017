#!/usr/bin/env python3
import ast
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from analysis.kit import SimulationError, run_deck

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mismatch"
POINTS_CSV = ROOT / "analysis" / "mismatch_points.csv"
PELGROM_CSV = ROOT / "analysis" / "pelgrom.csv"
BANNER = "# written by analysis/mismatch.py"

CORNER = "tt_mm"
SEEDS = tuple(range(1, 41))
WORKERS = 4
VDD = 1.8
CURRENTS = (1e-9, 10e-9)
# current multipliers: a +-1 % step for gm/ID, and 10x to see the same pair at a tenfold current
LEVELS = (0.99, 1.0, 1.01, 10.0)

SQUARES = ((1, 1), (2, 2), (5, 5), (10, 10))
DEVICES = {
    "nfet_01v8": ("n", SQUARES),
    "pfet_01v8": ("p", SQUARES + ((4, 18),)),
    "pfet_01v8_lvt": ("p", SQUARES),
}

ERROR_WORDS = re.compile(r"error|singular|too small|no convergence|abort", re.I)
VALUE_LINE = re.compile(r"^v\((\w+)\)\s*=\s*(\S+)$")


class MismatchError(RuntimeError):
    pass


# kit parameters

SUFFIX = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3",
          "u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}
SUFFIXED = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[tgkmunpf])(?![\w])")
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)\s*")


def logical_lines(text):
    """Join continuation lines, dropping comments and blank lines."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation line without a statement: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_assignments(text):
    """Split 'a = 1 b = {2*a}' into a dict of name to expression text."""
    matches = list(ASSIGNMENT.finditer(text))
    if not matches or text[:matches[0].start()].strip():
        raise MismatchError(f"cannot parse parameter list: {text.strip()!r}")
    values = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise MismatchError(f"parameter {match.group(1)} has no value")
        values[match.group(1)] = value
    return values


class ParameterSet:
    """Parameters as expression text, evaluated on demand."""

    def __init__(self):
        self.expressions = {}
        self.conflicts = set()

    def define(self, name, expression):
        known = self.expressions.get(name)
        if known is not None and known != expression:
            self.conflicts.add(name)
        self.expressions.setdefault(name, expression)

    def define_all(self, assignments):
        for name, expression in assignments.items():
            self.define(name, expression)


def read_top_params(text, params):
    """Collect .param statements that are outside every .subckt."""
    depth = 0
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and line.startswith(".param"):
            params.define_all(parse_assignments(line[len(".param"):]))


def read_subckt(text, name):
    """Return the local parameters and the delvto expression of one device."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MismatchError(f"found {len(starts)} definitions of subcircuit {name}")
    local = {}
    delvto = None
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            break
        if line.startswith(".param"):
            local.update(parse_assignments(line[len(".param"):]))
        elif line.startswith("m"):
            found = re.search(r"\bdelvto\s*=\s*(\{[^}]*\}|'[^']*')", line)
            if found:
                if delvto is not None:
                    raise MismatchError(f"{name} has more than one delvto")
                delvto = found.group(1)
    if delvto is None:
        raise MismatchError(f"no delvto expression in subcircuit {name}")
    return local, delvto


def read_kit(pdk_root, corner=CORNER):
    """Read the global parameters that the given library section sets."""
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise MismatchError(f"model library not found: {library}")
    lines = logical_lines(library.read_text())
    try:
        start = lines.index(f".lib {corner}")
        end = lines.index(f".endl {corner}", start)
    except ValueError:
        raise MismatchError(f"section {corner} not found in {library}") from None

    params = ParameterSet()
    includes = []
    for line in lines[start + 1:end]:
        if line.startswith(".param"):
            params.define_all(parse_assignments(line[len(".param"):]))
        elif line.startswith(".include"):
            includes.append(combined / line.split(None, 1)[1].strip("\"'"))
    fet_file = None
    for path in includes:
        if not path.is_file():
            raise MismatchError(f"included file not found: {path}")
        text = path.read_text(errors="replace")
        read_top_params(text, params)
        if path.name == "models_fet.spice":
            fet_file = text
    if fet_file is None:
        raise MismatchError(f"section {corner} does not include models_fet.spice")
    return params, fet_file


def spice_to_python(expression):
    text = expression.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    text = SUFFIXED.sub(lambda m: m.group(1) + SUFFIX[m.group(2)], text)
    return text.replace("^", "**")


class Evaluator:
    """Evaluate a kit expression with AGAUSS(mu, alpha, n) = mu + alpha/n * z."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log,
                 "abs": abs, "max": max, "min": min}
    MAX_DEPTH = 50

    def __init__(self, params, local, z):
        self.params = params
        self.local = local
        self.z = z
        self.draws = 0

    def value(self, name, depth=0):
        if depth > self.MAX_DEPTH:
            raise MismatchError(f"parameter {name} is nested too deeply")
        if name in self.local:
            expression = self.local[name]
            if isinstance(expression, (int, float)):
                return float(expression)
        elif name in self.params.expressions:
            if name in self.params.conflicts:
                raise MismatchError(f"kit parameter {name} is defined twice with different values")
            expression = self.params.expressions[name]
        else:
            raise MismatchError(f"kit parameter {name} not found")
        return self.evaluate(expression, depth + 1)

    def evaluate(self, expression, depth=0):
        source = spice_to_python(expression)
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise MismatchError(f"cannot parse kit expression {expression!r}") from None
        result = self.node(tree.body, depth)
        if not math.isfinite(result):
            raise MismatchError(f"kit expression {expression!r} is not finite")
        return result

    def node(self, item, depth):
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return float(item.value)
        if isinstance(item, ast.Name):
            return self.value(item.id, depth)
        if isinstance(item, ast.UnaryOp) and isinstance(item.op, (ast.USub, ast.UAdd)):
            operand = self.node(item.operand, depth)
            return -operand if isinstance(item.op, ast.USub) else operand
        if isinstance(item, ast.BinOp):
            left = self.node(item.left, depth)
            right = self.node(item.right, depth)
            operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                          ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                          ast.Pow: lambda a, b: a ** b}
            if type(item.op) in operations:
                return operations[type(item.op)](left, right)
        if isinstance(item, ast.Call) and isinstance(item.func, ast.Name):
            arguments = [self.node(argument, depth) for argument in item.args]
            if item.func.id == "agauss":
                if len(arguments) != 3:
                    raise MismatchError("agauss takes three arguments")
                self.draws += 1
                mean, spread, sigmas = arguments
                return mean + spread / sigmas * self.z
            if item.func.id in self.FUNCTIONS:
                return self.FUNCTIONS[item.func.id](*arguments)
        raise MismatchError(f"unsupported construct in kit expression: {ast.dump(item)}")


class KitModel:
    def __init__(self, pdk_root, corner=CORNER):
        self.params, self.fet_text = read_kit(pdk_root, corner)
        self.subckts = {}

    def constant(self, device):
        name = f"sw_mm_vth0_sky130_fd_pr__{device}"
        return Evaluator(self.params, {}, 0.0).value(name)

    def single_sigma(self, device, w, l):
        """Sigma of one device's delvto in volts (derivative in the draw)."""
        if device not in self.subckts:
            self.subckts[device] = read_subckt(self.fet_text, f"sky130_fd_pr__{device}")
        local, delvto = self.subckts[device]
        local = dict(local, w=float(w), l=float(l), mult=1.0, nf=1.0)
        shifts = []
        for z in (0.0, 1.0, 2.0):
            evaluator = Evaluator(self.params, local, z)
            shifts.append(evaluator.evaluate(delvto))
            if evaluator.draws != 1:
                raise MismatchError(f"{device} delvto holds {evaluator.draws} random draws, expected one")
        slope = shifts[1] - shifts[0]
        if not math.isclose(shifts[2] - shifts[1], slope, rel_tol=1e-9, abs_tol=1e-15):
            raise MismatchError(f"{device} delvto is not linear in its random draw")
        if slope == 0.0:
            raise MismatchError(f"{device} delvto has no mismatch term in {CORNER}")
        return abs(slope)

    def pair_sigma(self, device, w, l):
        return math.sqrt(2.0) * self.single_sigma(device, w, l)


# netlist and simulation

def pair_list():
    pairs = []
    for device, (polarity, geometries) in DEVICES.items():
        for w, l in geometries:
            for current in CURRENTS:
                pairs.append((device, polarity, w, l, current))
    return pairs


def build_deck(seed, pdk_root, pairs):
    lines = [
        f"* mismatch pairs, seed {seed}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}",
        f".option seed={seed}",
        # gmin is lowered so that its leakage stays far below the 1 nA bias
        ".option gmin=1e-15",
        "",
        "vset set 0 dc 1",
        f"vdd vdd 0 {VDD}",
    ]
    for index, (device, polarity, w, l, current) in enumerate(pairs):
        lines.append(f"* {device} w={w} l={l} {current:g} A")
        for side in "ab":
            node = f"g{index}{side}"
            if polarity == "n":
                lines.append(f"g{index}{side} 0 {node} set 0 {current:g}")
                lines.append(f"x{index}{side} {node} {node} 0 0 sky130_fd_pr__{device} w={w} l={l}")
            else:
                lines.append(f"g{index}{side} {node} 0 set 0 {current:g}")
                lines.append(f"x{index}{side} {node} {node} vdd vdd sky130_fd_pr__{device} w={w} l={l}")

    nodes = ["set"] + [f"g{index}{side}" for index in range(len(pairs)) for side in "ab"]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for level in LEVELS:
        lines += [f"alter vset dc = {level:g}", "op", f"echo begin {level:g}"]
        for first in range(0, len(nodes), 8):
            lines.append("print " + " ".join(f"v({node})" for node in nodes[first:first + 8]))
        lines.append(f"echo end {level:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), nodes


def parse_output(text, nodes, levels=LEVELS):
    """Return {level: {node: volts}} from the printed operating points."""
    results = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("begin "):
            if current is not None:
                raise MismatchError(f"block {current} of the ngspice output is not closed")
            current = line.split(None, 1)[1]
            if current in results:
                raise MismatchError(f"operating point {current} printed twice")
            results[current] = {}
        elif line.startswith("end "):
            if line.split(None, 1)[1] != current:
                raise MismatchError(f"unexpected {line!r} in the ngspice output")
            current = None
        elif current is not None:
            match = VALUE_LINE.match(line)
            if not match:
                raise MismatchError(f"cannot parse ngspice output line {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MismatchError(f"cannot parse ngspice output line {line!r}") from None
            if not math.isfinite(value):
                raise MismatchError(f"non-finite value in ngspice output line {line!r}")
            if match.group(1) in results[current]:
                raise MismatchError(f"node {match.group(1)} printed twice")
            results[current][match.group(1)] = value
    if current is not None:
        raise MismatchError(f"block {current} of the ngspice output is not closed")

    table = {}
    for level in levels:
        key = f"{level:g}"
        if key not in results:
            raise MismatchError(f"operating point {key} missing from the ngspice output")
        missing = [node for node in nodes if node not in results[key]]
        if missing:
            raise MismatchError(f"operating point {key} lacks {len(missing)} nodes, first {missing[0]}")
        if not math.isclose(results[key]["set"], level, rel_tol=1e-9):
            raise MismatchError(f"operating point {key} ran at v(set)={results[key]['set']}")
        table[level] = results[key]
    if len(results) != len(levels):
        raise MismatchError("the ngspice output holds unexpected operating points")
    return table


def run_seed(seed, folder, pdk_root, pairs):
    deck, nodes = build_deck(seed, pdk_root, pairs)
    # these decks hold no photodiode, whose "IKR too small" warning the kit's error words must let pass,
    # so the study keeps its own wider words
    try:
        output = run_deck(folder, "pairs.cir", deck, errors=ERROR_WORDS)
    except SimulationError as error:
        raise MismatchError(f"seed {seed}: {error}") from None
    return parse_output(output, nodes)


def gate_voltages(table, pairs):
    """Array [level, pair, side] of |VGS| in volts."""
    values = np.empty((len(LEVELS), len(pairs), 2))
    for row, level in enumerate(LEVELS):
        for index, (_, polarity, *_rest) in enumerate(pairs):
            for column, side in enumerate("ab"):
                volts = table[level][f"g{index}{side}"]
                values[row, index, column] = volts if polarity == "n" else VDD - volts
    return values


# statistics

def fit_pelgrom(areas, sigmas, samples):
    """Fit sigma = A/sqrt(area) with the sampling error of each sigma.

    The error of a sigma from n samples is sigma/sqrt(2(n-1)). Taking it from
    the fitted line rather than from the measured sigma keeps low draws from
    pulling the weights, and then the fit is the weighted mean of
    sigma*sqrt(area). Returns A, its error and the reduced chi-square.
    """
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    samples = np.broadcast_to(np.asarray(samples, dtype=float), areas.shape)
    if areas.size < 2 or areas.shape != sigmas.shape:
        raise MismatchError("the fit needs at least two points of matching shape")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(sigmas))):
        raise MismatchError("non-finite value in the fit input")
    if np.any(areas <= 0) or np.any(sigmas <= 0) or np.any(samples < 3):
        raise MismatchError("the fit needs positive areas and sigmas and three or more samples")

    weights = samples - 1.0
    scaled = sigmas * np.sqrt(areas)
    coefficient = float(np.sum(weights * scaled) / np.sum(weights))
    error = coefficient / math.sqrt(2.0 * float(np.sum(weights)))
    point_errors = coefficient / np.sqrt(areas) / np.sqrt(2.0 * weights)
    residuals = (sigmas - coefficient / np.sqrt(areas)) / point_errors
    chi_square = float(np.sum(residuals ** 2)) / (areas.size - 1)
    return coefficient, error, chi_square


def run_study(pdk_root):
    kit = KitModel(pdk_root)
    pairs = pair_list()
    BUILD.mkdir(parents=True, exist_ok=True)

    jobs = [(seed, BUILD / f"seed{seed:02d}") for seed in SEEDS]
    jobs.append((SEEDS[0], BUILD / f"seed{SEEDS[0]:02d}_repeat"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_seed, seed, folder, pdk_root, pairs) for seed, folder in jobs]
        try:
            tables = [future.result() for future in futures]
        except MismatchError:
            pool.shutdown(cancel_futures=True)
            raise

    voltages = np.stack([gate_voltages(table, pairs) for table in tables])
    repeat, voltages = voltages[-1], voltages[:-1]

    # seed checks
    if not np.array_equal(repeat, voltages[0]):
        raise MismatchError(f"seed {SEEDS[0]} did not repeat exactly")
    nominal = voltages[:, LEVELS.index(1.0)]
    offsets = nominal[:, :, 0] - nominal[:, :, 1]
    if len(np.unique(offsets[:, 0])) != len(SEEDS):
        raise MismatchError("two seeds gave the same draw")
    if len(np.unique(offsets[0])) != len(pairs):
        raise MismatchError("two pairs in one run gave the same draw")

    # same pairs at ten times their current
    tenfold = voltages[:, LEVELS.index(10.0)]
    tenfold = tenfold[:, :, 0] - tenfold[:, :, 1]
    slopes = np.sum(offsets * tenfold, axis=0) / np.sum(offsets * offsets, axis=0)

    low, high = voltages[:, LEVELS.index(0.99)], voltages[:, LEVELS.index(1.01)]
    gm_id = np.log(1.01 / 0.99) / (high - low)
    if not np.all(np.isfinite(gm_id)) or np.any(gm_id <= 0):
        raise MismatchError("gm/ID is not positive and finite for every device")

    points = []
    for index, (device, _, w, l, current) in enumerate(pairs):
        sigma = float(np.std(offsets[:, index], ddof=1))
        gm_id_mean = float(np.mean(gm_id[:, index]))
        pair_pct = 100.0 * gm_id_mean * sigma
        points.append({
            "device": device, "w_um": w, "l_um": l, "current_a": current,
            "samples": len(SEEDS), "sigma_dvgs_mv": 1e3 * sigma,
            "kit_sigma_dvgs_mv": 1e3 * kit.pair_sigma(device, w, l),
            "gm_id_per_v": gm_id_mean, "sigma_pair_i_pct": pair_pct,
            "sigma_single_i_pct": pair_pct / math.sqrt(2.0),
            "mean_dvgs_mv": 1e3 * float(np.mean(offsets[:, index])),
            "tenfold_slope": float(slopes[index]),
        })

    fits = []
    for device in DEVICES:
        row = {"device": device, "samples": len(SEEDS),
               "kit_constant_mv_um": 1e3 * math.sqrt(2.0) * kit.constant(device)}
        for label, currents in (("1n", (1e-9,)), ("10n", (10e-9,)), ("pooled", CURRENTS)):
            chosen = [p for p in points if p["device"] == device and p["current_a"] in currents]
            areas = [p["w_um"] * p["l_um"] for p in chosen]
            row[label] = fit_pelgrom(areas, [p["sigma_dvgs_mv"] for p in chosen],
                                     [p["samples"] for p in chosen])
            row["kit_" + label] = fit_pelgrom(areas, [p["kit_sigma_dvgs_mv"] for p in chosen],
                                              [p["samples"] for p in chosen])
        reference = [p for p in points if p["device"] == device
                     and (p["w_um"], p["l_um"]) == (10, 10) and p["current_a"] == 10e-9]
        if len(reference) != 1:
            raise MismatchError(f"no 10/10 point at 10 nA for {device}")
        row["gm_id_10na"] = reference[0]["gm_id_per_v"]
        fits.append(row)
    return points, fits


# output

def check_finite(rows):
    for row in rows:
        for key, value in row.items():
            values = value if isinstance(value, tuple) else (value,)
            if any(isinstance(item, float) and not math.isfinite(item) for item in values):
                raise MismatchError(f"{key} is not finite for {row.get('device')}")


def write_csv(path, header, rows):
    lines = [BANNER, ",".join(header)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_outputs(points, fits):
    check_finite(points)
    check_finite(fits)
    write_csv(POINTS_CSV,
              ["device", "w_um", "l_um", "current_a", "samples", "sigma_dvgs_mv",
               "kit_sigma_dvgs_mv", "gm_id_per_v", "sigma_pair_i_pct", "sigma_single_i_pct"],
              [(p["device"], p["w_um"], p["l_um"], f"{p['current_a']:.0e}", p["samples"],
                f"{p['sigma_dvgs_mv']:.3f}", f"{p['kit_sigma_dvgs_mv']:.3f}",
                f"{p['gm_id_per_v']:.2f}", f"{p['sigma_pair_i_pct']:.3f}",
                f"{p['sigma_single_i_pct']:.3f}") for p in points])
    write_csv(PELGROM_CSV,
              ["device", "avt_mv_um", "avt_err_mv_um", "kit_avt_mv_um",
               "gm_id_10na_per_v", "samples"],
              [(f["device"], f"{f['pooled'][0]:.3f}", f"{f['pooled'][1]:.3f}",
                f"{f['kit_pooled'][0]:.3f}", f"{f['gm_id_10na']:.2f}", f["samples"])
               for f in fits])


def kit_agreement(points):
    """Chi-square of the measured sigmas against the kit, per point."""
    total = 0.0
    for p in points:
        error = p["kit_sigma_dvgs_mv"] / math.sqrt(2.0 * (p["samples"] - 1))
        total += ((p["sigma_dvgs_mv"] - p["kit_sigma_dvgs_mv"]) / error) ** 2
    return total, len(points)


def print_tables(points, fits):
    print(f"{'device':15} {'W/L':>7} {'I':>6} {'sigma':>8} {'kit':>8} {'ratio':>6} "
          f"{'mean':>7} {'gm/ID':>6} {'pair%':>6} {'one%':>6} {'x10':>6}")
    for p in points:
        print(f"{p['device']:15} {p['w_um']:>3}/{p['l_um']:<3} {p['current_a'] * 1e9:>4.0f}nA "
              f"{p['sigma_dvgs_mv']:8.3f} {p['kit_sigma_dvgs_mv']:8.3f} "
              f"{p['sigma_dvgs_mv'] / p['kit_sigma_dvgs_mv']:6.3f} {p['mean_dvgs_mv']:7.3f} "
              f"{p['gm_id_per_v']:6.2f} {p['sigma_pair_i_pct']:6.3f} {p['sigma_single_i_pct']:6.3f} "
              f"{p['tenfold_slope']:6.4f}")
    print()
    print(f"{'device':15} {'fit':>7} {'A mV*um':>8} {'err':>6} {'chi2/dof':>8} "
          f"{'kit A':>7} {'ratio':>6} {'kit const':>9}")
    for f in fits:
        for label in ("1n", "10n", "pooled"):
            value, error, chi = f[label]
            kit_value = f["kit_" + label][0]
            print(f"{f['device']:15} {label:>7} {value:8.3f} {error:6.3f} {chi:8.2f} "
                  f"{kit_value:7.3f} {value / kit_value:6.3f} {f['kit_constant_mv_um']:9.3f}")
    total, count = kit_agreement(points)
    print(f"\nmeasured against kit sigma: chi2 {total:.1f} for {count} points")


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MismatchError("PDK_ROOT is not set")
    points, fits = run_study(pdk_root)
    write_outputs(points, fits)
    print_tables(points, fits)
    print(f"\nseeds {SEEDS[0]}..{SEEDS[-1]}, wrote {POINTS_CSV.relative_to(ROOT)} "
          f"and {PELGROM_CSV.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except MismatchError as error:
        sys.exit(f"mismatch: {error}")
