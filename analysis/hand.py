#!/usr/bin/env python3
import argparse
import cmath
import csv
import itertools
import math
import numbers
import re
import sys
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

from scipy import integrate, optimize, special, stats

ROOT = Path(__file__).resolve().parent.parent
PELGROM_CSV = ROOT / "analysis" / "pelgrom.csv"
WTA_SCHEMATIC = ROOT / "cells" / "wta_element.spice"
MIRROR_SIZING = ROOT / "analysis" / "mirror_sizing.csv"

PIXELS = 20
GROUPS = 5
PAPER_REJECT_21_5 = 0.985

STEP = math.log(1.2)
GROUP_NET_DROP_V = 0.3e-3
WTA_RESOLUTION = 0.03
RANGE_QUANTILE = 0.99
ARCHITECTURE_RANGE_P99 = 5.65
MIRROR_ALLOWANCE = 0.02
SAMPLES = 40
SAMPLES_REQUIRED = 38

MS_DEVICE = "nfet_01v8"
PELGROM_COLUMNS = (
    "device", "avt_mv_um", "avt_err_mv_um", "kit_avt_mv_um",
    "gm_id_10na_per_v", "samples",
)

# bounds that catch a coefficient written in the wrong unit
AVT_RANGE_MV_UM = (0.5, 50.0)
GM_ID_RANGE_PER_V = (1.0, 45.0)
MIN_DIMENSION_UM = 0.1


# equation 4 and enumeration

def check_groups(n, k):
    for name, value in (("n", n), ("k", k)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} must be an integer, got {value!r}")
    if k < 2:
        raise ValueError(f"k must be at least 2, got k = {k}")
    if k > n:
        raise ValueError(f"k must not exceed n, got k = {k} > n = {n}")
    return int(n), int(k)


def equation4(n, k):
    n, k = check_groups(n, k)
    return Fraction(n - k + 1) / Fraction(n, k) ** k


def adjacent(winners):
    return len(set(winners)) == len(winners) and max(winners) - min(winners) == len(winners) - 1


def enumerate_patterns(n, k):
    n, k = check_groups(n, k)
    groups = [range(g, n, k) for g in range(k)]
    hits = sum(1 for winners in itertools.product(*groups) if adjacent(winners))
    return hits, math.prod(len(group) for group in groups)


def enumerated_probability(n, k):
    # every pattern is equally likely because each group's winner is uniform
    hits, patterns = enumerate_patterns(n, k)
    return Fraction(hits, patterns)


# range of normal samples

def range_cdf(width, samples=PIXELS):
    if width <= 0:
        return 0.0

    def density(x):
        return math.exp(-0.5 * x * x) / math.sqrt(2 * math.pi) * (
            special.ndtr(x + width) - special.ndtr(x)) ** (samples - 1)

    value, _ = integrate.quad(density, -12.0, 12.0, epsabs=1e-13, epsrel=1e-12, limit=200)
    return samples * value


def range_percentile(quantile=RANGE_QUANTILE, samples=PIXELS):
    if not 0 < quantile < 1:
        raise ValueError(f"quantile must lie between 0 and 1, got {quantile}")
    return optimize.brentq(lambda width: range_cdf(width, samples) - quantile, 1e-3, 20.0, xtol=1e-12)


# matching budget

def drop_error(drop_v, gm_id):
    return gm_id * drop_v


def matching_margin(gm_id, drop_v=GROUP_NET_DROP_V, step=STEP, resolution=WTA_RESOLUTION):
    return step - drop_error(drop_v, gm_id) - resolution


def sample_pass_probability(sigma, margin, pixels=PIXELS):
    if not sigma > 0:
        raise ValueError(f"per-pixel sigma must be positive, got {sigma}")
    return range_cdf(margin / sigma, pixels)


def run_pass_probability(sample_pass, samples=SAMPLES, required=SAMPLES_REQUIRED):
    return float(stats.binom.sf(required - 1, samples, sample_pass))


def pixel_yield(sigma_mirror, sigma_ms_value, margin):
    """Per-pixel sigma of the mirror pair and M_S together, and the sample and run pass probabilities."""
    sigma = math.hypot(sigma_mirror, sigma_ms_value)
    sample = sample_pass_probability(sigma, margin)
    return sigma, sample, run_pass_probability(sample)


# M_S sizing

def sigma_ms(avt_mv_um, gm_id, area_um2):
    # the coefficient is in pair convention, so one device carries 1/sqrt(2) of it
    return gm_id * avt_mv_um * 1e-3 / math.sqrt(2.0 * area_um2)


def min_ms_area(avt_mv_um, gm_id, sigma_total, mirror=MIRROR_ALLOWANCE):
    if mirror >= sigma_total:
        raise ValueError(f"mirror allowance {mirror:.4f} leaves nothing of the total {sigma_total:.4f}")
    sigma_max = math.sqrt(sigma_total ** 2 - mirror ** 2)
    return (gm_id * avt_mv_um * 1e-3 / sigma_max) ** 2 / 2.0


def mirror_left(sigma_total, sigma_ms_value):
    if sigma_ms_value >= sigma_total:
        return None
    return math.sqrt(sigma_total ** 2 - sigma_ms_value ** 2)


def ms_within_budget(sigma_ms_value, sigma_total, mirror=MIRROR_ALLOWANCE):
    return sigma_ms_value ** 2 + mirror ** 2 <= sigma_total ** 2


# inputs

def table_lines(path, what, writer):
    """Lines of a committed CSV table without its comments and blank lines."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: {what} is missing (written by {writer})")
    with open(path, newline="") as handle:
        return [line for line in handle if line.strip() and not line.lstrip().startswith("#")]


def read_pelgrom(path=PELGROM_CSV):
    path = Path(path)
    lines = table_lines(path, "Pelgrom table", "analysis/mismatch.py")
    if not lines:
        raise ValueError(f"{path}: no header and no rows")

    reader = csv.reader(lines)
    header = [field.strip() for field in next(reader)]
    missing = [column for column in PELGROM_COLUMNS if column not in header]
    if missing:
        raise ValueError(f"{path}: header lacks {', '.join(missing)}")

    table = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, header has {len(header)}")
        row = dict(zip(header, (field.strip() for field in fields)))
        device = row["device"]
        if not device:
            raise ValueError(f"{path}: row {number} has no device name")
        if device in table:
            raise ValueError(f"{path}: device {device} appears twice")
        parsed = {}
        for column in PELGROM_COLUMNS[1:]:
            try:
                value = float(row[column])
            except ValueError:
                raise ValueError(f"{path}: {device} {column} = {row[column]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {device} {column} = {row[column]!r} is not finite")
            parsed[column] = value
        table[device] = parsed
    return table


def ms_coefficients(table, device=MS_DEVICE):
    if device not in table:
        raise ValueError(f"Pelgrom table has no row for {device}")
    row = table[device]
    avt, gm_id = row["avt_mv_um"], row["gm_id_10na_per_v"]
    if not AVT_RANGE_MV_UM[0] <= avt <= AVT_RANGE_MV_UM[1]:
        raise ValueError(f"{device} avt_mv_um = {avt} lies outside {AVT_RANGE_MV_UM} mV*um")
    if not GM_ID_RANGE_PER_V[0] <= gm_id <= GM_ID_RANGE_PER_V[1]:
        raise ValueError(f"{device} gm_id_10na_per_v = {gm_id} lies outside {GM_ID_RANGE_PER_V} /V")
    return avt, gm_id


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def plain_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} = {text!r} is not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} = {text!r} must be positive and finite")
    return value


class MsSize(NamedTuple):
    width: float
    length: float
    fingers: int

    @property
    def area(self):
        return self.width * self.length


def finger_size(line, what):
    """Width, length and multiplier of one transistor line."""
    parameters = {}
    for key, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)", line):
        key = key.lower()
        if key in parameters:
            raise ValueError(f"{what} sets {key} twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{what} has no {key}=")

    width = plain_number(parameters["w"], f"{what} w")
    length = plain_number(parameters["l"], f"{what} l")
    multiplier = plain_number(parameters.get("m", "1"), f"{what} m")
    if "mult" in parameters and plain_number(parameters["mult"], f"{what} mult") != multiplier:
        raise ValueError(f"{what} has mult={parameters['mult']} and m={multiplier:g}, which disagree")
    if multiplier != int(multiplier):
        raise ValueError(f"{what} m = {multiplier:g} is not a whole number")

    # the kit netlists take w and l in um, so a value written in metres shows up here
    for name, value in (("w", width), ("l", length)):
        if value < MIN_DIMENSION_UM:
            raise ValueError(f"{what} {name} = {value:g} is below {MIN_DIMENSION_UM} um (metres instead of um?)")
    return width, length, int(multiplier)


def read_ms_size(path=WTA_SCHEMATIC, subckt="wta_element"):
    """M_S as the sum of its fingers, every device from a to VSS with its gate on sink, which must share one length."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: wta_element schematic is missing")

    inside = found = False
    fingers = []
    for line in spice_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            positional = line.split("=", 1)[0].split()[:-1] if "=" in line else tokens
            nodes = [node.lower() for node in positional[1:5]]
            if len(positional) == 6 and nodes[1] == "sink" and sorted((nodes[0], nodes[2])) == ["a", "vss"]:
                fingers.append((positional[0], positional[5], line))
    if not found:
        raise ValueError(f"{path}: no .subckt {subckt}")
    if not fingers:
        raise ValueError(f"{path}: .subckt {subckt} has no M_S (no device from a to VSS with its gate on sink)")

    sizes = []
    for name, model, line in fingers:
        if not model.lower().endswith(MS_DEVICE):
            raise ValueError(f"{path}: M_S finger {name} is {model}, expected a {MS_DEVICE}")
        sizes.append(finger_size(line, f"{path}: {name}"))
    lengths = sorted({length for _, length, _ in sizes})
    if len(lengths) > 1:
        raise ValueError(f"{path}: the fingers of M_S differ in length ({', '.join(f'{value:g}' for value in lengths)} um)")
    return MsSize(sum(width * multiplier for width, _, multiplier in sizes), lengths[0],
                  sum(multiplier for _, _, multiplier in sizes))


def read_mirror(path=MIRROR_SIZING):
    """Name and pair sigmas, as fractions, of the input mirror marked chosen in the sizing table."""
    path = Path(path)
    rows = list(csv.DictReader(table_lines(path, "mirror sizing table", "analysis/mirror_study.py")))
    for column in ("candidate", "sigma_pair_hand_pct", "sigma_pair_mc_pct", "chosen"):
        if not rows or column not in rows[0]:
            raise ValueError(f"{path}: header lacks {column}")
    chosen = [row for row in rows if row["chosen"] == "yes"]
    if len(chosen) != 1:
        raise ValueError(f"{path}: {len(chosen)} candidates are marked chosen, expected one")
    row = chosen[0]
    sigmas = []
    for column in ("sigma_pair_hand_pct", "sigma_pair_mc_pct"):
        value = plain_number(row[column], f"{path}: {row['candidate']} {column}")
        if not 0.1 <= value <= 50:
            raise ValueError(f"{path}: {row['candidate']} {column} = {value} is not a percentage of a matched pair")
        sigmas.append(value / 100)
    return row["candidate"], sigmas[0], sigmas[1]


# WTA loop

WTA_LOOP_CSV = ROOT / "analysis" / "wta_loops" / "wta_loop_drawn.csv"
WTA_LOOP_POINT = ("tt", "centroid", 36e-9)
# extracted wiring on a (wta_element, and input_mirror's to its rails) and on one element's stretch of the group
# net, from the extractions of the drawn element of 2026-12-20; the tile's heaviest group net is from the tile run
# of 2026-12-20 before that element was drawn
A_WIRING_F = 7.1e-15
SINK_WIRING_PER_ELEMENT_F = 9.0e-15
TRACK_F = 350e-15
ELEMENTS_PER_GROUP = PIXELS // GROUPS
WTA_LOOP_TOLERANCE_DEG = 8.0


def wta_loop_gain(frequency, gm_s, cdg, g_a, c_a, gm_f, gmbs_f, c_g):
    """Loop gain of the winner's element broken at M_S's gate.

    The drain charge moves with the gate (cdg < 0 in the kit's model), which pushes current into a as the gate
    rises, so the zero gm_s / |cdg| lies in the right half plane. M_F follows a onto the group net, where its
    source conductance against the net's capacitance is the second pole.
    """
    s = 2j * math.pi * frequency
    forward = (gm_s - s * abs(cdg)) / (g_a + s * c_a)
    follower = gm_f / (gm_f + gmbs_f + s * c_g)
    return forward * follower


def wta_loop_margin(gm_s, cdg, g_a, c_a, gm_f, gmbs_f, c_g, points=4000):
    """Unity frequency and phase margin of the hand model, found on a logarithmic grid from 1 Hz to 10 GHz."""
    for name, value in (("gm_s", gm_s), ("g_a", g_a), ("c_a", c_a), ("gm_f", gm_f), ("c_g", c_g)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if cdg > 0:
        raise ValueError(f"cdg = {cdg:g} F is positive, so it is not the kit's drain transcapacitance")
    # mirror.py imports this module, so its phase-margin reader is taken here
    from analysis.mirror import phase_margin
    frequencies = [10 ** (10 * index / points) for index in range(points + 1)]
    gains = [wta_loop_gain(f, gm_s, cdg, g_a, c_a, gm_f, gmbs_f, c_g) for f in frequencies]
    return phase_margin(frequencies, gains)


def read_wta_loop_point(path=WTA_LOOP_CSV, point=WTA_LOOP_POINT):
    """One row of a loop table written by analysis/wta_loop.py, with its numbers as floats."""
    path = Path(path)
    rows = list(csv.DictReader(table_lines(path, "WTA loop table", "analysis/wta_loop.py")))
    needed = ("corner", "mode", "current_a", "phase_margin_deg", "unity_hz", "ms_gm", "ms_cdg", "ms_cgg", "mf_gm",
              "mf_gmbs", "mf_cgg", "ca_cgg", "dc_gain")
    if not rows or any(column not in rows[0] for column in needed):
        raise ValueError(f"{path}: header lacks one of {', '.join(needed)}")
    corner, mode, current = point
    found = [row for row in rows if row["corner"] == corner and row["mode"] == mode
             and math.isclose(plain_number(row["current_a"], f"{path}: current_a"), current, rel_tol=1e-3)]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} rows at {corner}, {mode}, {current:g} A, expected one")
    values = {}
    for key in needed:
        text = found[0][key]
        if key in ("corner", "mode"):
            values[key] = text
            continue
        try:
            values[key] = float(text)
        except ValueError:
            raise ValueError(f"{path}: {key} = {text!r} is not a number") from None
        if not math.isfinite(values[key]):
            raise ValueError(f"{path}: {key} = {text!r} is not finite")
    return values


def wta_loop_hand(row, elements=ELEMENTS_PER_GROUP, track_f=TRACK_F):
    """Hand figures of the loop at one row of the loop table."""
    c_a = row["ca_cgg"] + row["mf_cgg"] + A_WIRING_F
    c_g = track_f + elements * (row["ms_cgg"] + SINK_WIRING_PER_ELEMENT_F)
    # the dc gain sets the pole on a; the simulated one is used because the mirror's output conductance is not modelled
    follower = row["mf_gm"] / (row["mf_gm"] + row["mf_gmbs"])
    g_a = row["ms_gm"] * follower / row["dc_gain"]
    unity, margin = wta_loop_margin(row["ms_gm"], row["ms_cdg"], g_a, c_a, row["mf_gm"], row["mf_gmbs"], c_g)
    return {"c_a_f": c_a, "c_g_f": c_g, "zero_hz": row["ms_gm"] / (2 * math.pi * abs(row["ms_cdg"])),
            "group_pole_hz": (row["mf_gm"] + row["mf_gmbs"]) / (2 * math.pi * c_g),
            "plateau": follower * abs(row["ms_cdg"]) / c_a, "unity_hz": unity, "phase_margin_deg": margin}


# report

def percent(value):
    return f"{100 * value:.3f}"


def wta_loop_agrees(hand_figures, row, tolerance=WTA_LOOP_TOLERANCE_DEG, unity_ratio=1.3):
    ratio = hand_figures["unity_hz"] / row["unity_hz"]
    return (abs(hand_figures["phase_margin_deg"] - row["phase_margin_deg"]) <= tolerance
            and 1 / unity_ratio <= ratio <= unity_ratio)


def report(table, ms_size, mirror=None, out=None, loop=None):
    out = out or sys.stdout

    def line(name, value):
        print(f"{name} = {value}", file=out)

    avt, gm_id = ms_coefficients(table)
    width, length, fingers = ms_size
    area = width * length

    print("[false_detection]", file=out)
    for n, k in ((PIXELS, GROUPS), (21, 5)):
        tag = f"n{n}_k{k}"
        p_equation = equation4(n, k)
        hits, patterns = enumerate_patterns(n, k)
        p_enumerated = Fraction(hits, patterns)
        line(f"{tag}.group_size", f"{n / k:g}")
        line(f"{tag}.p_equation4", f"{float(p_equation):.6f}")
        line(f"{tag}.reject_equation4_pct", percent(1 - float(p_equation)))
        if (n, k) == (21, 5):
            line(f"{tag}.reject_paper_pct", f"{100 * PAPER_REJECT_21_5:.1f}")
        line(f"{tag}.patterns", f"{hits}/{patterns}")
        line(f"{tag}.p_enumerated", f"{float(p_enumerated):.6f}")
        line(f"{tag}.reject_enumerated_pct", percent(1 - float(p_enumerated)))
        line(f"{tag}.enumerated_minus_equation4", f"{float(p_enumerated - p_equation):.6f}")

    percentile = range_percentile()
    margin = matching_margin(gm_id)
    sigma_total = margin / percentile
    print("\n[matching]", file=out)
    line("step_pct", percent(STEP))
    line("group_net_drop_mv", f"{GROUP_NET_DROP_V * 1e3:.2f}")
    line("ms_gm_id_per_v", f"{gm_id:.2f}")
    line("group_net_drop_pct", percent(drop_error(GROUP_NET_DROP_V, gm_id)))
    line("wta_resolution_pct", percent(WTA_RESOLUTION))
    line("margin_pct", percent(margin))
    line("range_p99_20", f"{percentile:.4f}")
    line("range_p99_20_architecture", f"{ARCHITECTURE_RANGE_P99:.2f}")
    line("sigma_total_max_pct", percent(sigma_total))
    at_limit = sample_pass_probability(sigma_total, margin)
    line("sample_pass_at_max", f"{at_limit:.6f}")
    line("run_pass_38_of_40_at_max", f"{run_pass_probability(at_limit):.6f}")

    sigma_drawn = sigma_ms(avt, gm_id, area)
    left = mirror_left(sigma_total, sigma_drawn)
    print("\n[ms_sizing]", file=out)
    line("ms_avt_mv_um", f"{avt:.3f}")
    line("mirror_allowance_pct", percent(MIRROR_ALLOWANCE))
    line("ms_area_min_um2", f"{min_ms_area(avt, gm_id, sigma_total):.2f}")
    line("ms_w_um", f"{width:g}")
    line("ms_l_um", f"{length:g}")
    line("ms_fingers", fingers)
    line("ms_area_um2", f"{area:.2f}")
    line("sigma_ms_pct", percent(sigma_drawn))
    line("mirror_left_pct", "none" if left is None else percent(left))
    line("ms_within_budget", str(ms_within_budget(sigma_drawn, sigma_total)).lower())

    sigma_pixel, sample_pass, run_pass = pixel_yield(MIRROR_ALLOWANCE, sigma_drawn, margin)
    print("\n[matching_at_drawn_ms]", file=out)
    line("sigma_pixel_pct", percent(sigma_pixel))
    line("sample_pass", f"{sample_pass:.6f}")
    line("run_pass_38_of_40", f"{run_pass:.6f}")

    if loop is not None:
        row = loop
        figures = wta_loop_hand(row)
        print("\n[wta_loop]", file=out)
        line("point", f"{row['corner']} {row['mode']} {row['current_a'] * 1e9:g} nA")
        line("c_a_ff", f"{figures['c_a_f'] * 1e15:.1f}")
        line("c_group_ff", f"{figures['c_g_f'] * 1e15:.0f}")
        line("rhp_zero_khz", f"{figures['zero_hz'] / 1e3:.0f}")
        line("group_pole_khz", f"{figures['group_pole_hz'] / 1e3:.0f}")
        line("plateau", f"{figures['plateau']:.3f}")
        line("unity_khz_hand", f"{figures['unity_hz'] / 1e3:.0f}")
        line("unity_khz_simulated", f"{row['unity_hz'] / 1e3:.0f}")
        line("phase_margin_deg_hand", f"{figures['phase_margin_deg']:.1f}")
        line("phase_margin_deg_simulated", f"{row['phase_margin_deg']:.1f}")
        line("agree", str(wta_loop_agrees(figures, row)).lower())

    if mirror is None:
        return
    name, sigma_hand, sigma_mc = mirror
    sigma_mirror = max(sigma_hand, sigma_mc)
    sigma_pixel, sample_pass, run_pass = pixel_yield(sigma_mirror, sigma_drawn, margin)
    print("\n[matching_at_drawn_mirror]", file=out)
    line("mirror_candidate", name)
    line("mirror_pair_hand_pct", percent(sigma_hand))
    line("mirror_pair_mc_pct", percent(sigma_mc))
    line("mirror_within_allowance", str(left is not None and sigma_mirror <= left).lower())
    line("sigma_pixel_pct", percent(sigma_pixel))
    line("sample_pass", f"{sample_pass:.6f}")
    line("run_pass_38_of_40", f"{run_pass:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand analysis of the line detector")
    parser.add_argument("--pelgrom", type=Path, default=PELGROM_CSV)
    parser.add_argument("--schematic", type=Path, default=WTA_SCHEMATIC)
    parser.add_argument("--sizing", type=Path, default=MIRROR_SIZING)
    parser.add_argument("--loop", type=Path, default=WTA_LOOP_CSV)
    args = parser.parse_args(argv)

    # read every input before printing, so a bad input never leaves a partial report
    try:
        table = read_pelgrom(args.pelgrom)
        ms_coefficients(table)
        ms_size = read_ms_size(args.schematic)
        mirror = read_mirror(args.sizing)
        loop = read_wta_loop_point(args.loop)
        wta_loop_hand(loop)
    except (OSError, ValueError) as error:
        print(f"hand.py: {error}", file=sys.stderr)
        return 1

    report(table, ms_size, mirror, loop=loop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
