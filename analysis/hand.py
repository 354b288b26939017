#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import numbers
import re
import sys
from fractions import Fraction
from pathlib import Path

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


def read_ms_size(path=WTA_SCHEMATIC, instance="xms", subckt="wta_element"):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: wta_element schematic is missing")

    inside = found = False
    matches = []
    for line in spice_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == instance:
            matches.append(line)
    if not found:
        raise ValueError(f"{path}: no .subckt {subckt}")
    if not matches:
        raise ValueError(f"{path}: .subckt {subckt} has no instance {instance.upper()}")
    if len(matches) > 1:
        raise ValueError(f"{path}: instance {instance.upper()} appears {len(matches)} times")

    line = matches[0]
    positional = line.split("=", 1)[0].split()[:-1] if "=" in line else line.split()
    model = positional[-1].lower()
    if not model.endswith(MS_DEVICE):
        raise ValueError(f"{path}: {instance.upper()} is {positional[-1]}, expected a {MS_DEVICE}")

    parameters = {}
    for key, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)", line):
        key = key.lower()
        if key in parameters:
            raise ValueError(f"{path}: {instance.upper()} sets {key} twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{path}: {instance.upper()} has no {key}=")

    what = f"{path}: {instance.upper()}"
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


# report

def percent(value):
    return f"{100 * value:.3f}"


def report(table, ms_size, mirror=None, out=None):
    out = out or sys.stdout

    def line(name, value):
        print(f"{name} = {value}", file=out)

    avt, gm_id = ms_coefficients(table)
    width, length, multiplier = ms_size
    area = width * length * multiplier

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
    line("ms_m", multiplier)
    line("ms_area_um2", f"{area:.2f}")
    line("sigma_ms_pct", percent(sigma_drawn))
    line("mirror_left_pct", "none" if left is None else percent(left))
    line("ms_within_budget", str(ms_within_budget(sigma_drawn, sigma_total)).lower())

    sigma_pixel, sample_pass, run_pass = pixel_yield(MIRROR_ALLOWANCE, sigma_drawn, margin)
    print("\n[matching_at_drawn_ms]", file=out)
    line("sigma_pixel_pct", percent(sigma_pixel))
    line("sample_pass", f"{sample_pass:.6f}")
    line("run_pass_38_of_40", f"{run_pass:.6f}")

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
    args = parser.parse_args(argv)

    # read every input before printing, so a bad input never leaves a partial report
    try:
        table = read_pelgrom(args.pelgrom)
        ms_coefficients(table)
        ms_size = read_ms_size(args.schematic)
        mirror = read_mirror(args.sizing)
    except (OSError, ValueError) as error:
        print(f"hand.py: {error}", file=sys.stderr)
        return 1

    report(table, ms_size, mirror)
    return 0


if __name__ == "__main__":
    sys.exit(main())
