import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis.kit import ROOT, SimulationError, corners, figures, header, run_deck

NETLIST = ROOT / "build" / "extracted" / "group_sink.spice"
CSV = ROOT / "analysis" / "group_sink.csv"
FOLDER = ROOT / "build" / "group_sink"
BANNER = "# written by analysis/group_sink.py"

REFERENCE_A = 1.5e-6
LEVELS_MV = tuple(range(250, 501, 25))
MIDDLE_MV = 375
SEEDS = tuple(range(1, 41))
JOBS = 2
SELF_TOLERANCE = 0.01
DEVICE = "@m.xsink.x0.msky130_fd_pr__nfet_01v8"


def bench_lines(netlist):
    return [
        f".include {Path(netlist).resolve()}",
        "vdd vdd 0 1.8",
        "",
        "* vbn from a bench diode of the drawn size",
        f"iref vdd vbn dc {REFERENCE_A}",
        "xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4",
        "",
        "* one sink at the diode's own drain voltage, one on a group net",
        "eself copy 0 vbn 0 1",
        "vself copy self 0",
        "xself self vbn 0 group_sink",
        f"vsink sink 0 dc {MIDDLE_MV / 1000}",
        "xsink sink vbn 0 group_sink",
    ]


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def corner_deck(corner, netlist):
    lines = header(corner, "group_sink sink current") + bench_lines(netlist) + ["", ".control", "op"]
    lines += echo("vbn_v", "v(vbn)")
    lines += echo("self_ratio", f"i(vself) / {REFERENCE_A}")
    for level in LEVELS_MV:
        lines += [f"alter vsink dc = {level / 1000}", "op"]
        lines += echo(f"ratio_{level}", f"-i(vsink) / {REFERENCE_A}")
        lines += echo(f"gds_{level}", f"{DEVICE}[gds]")
        lines += echo(f"gm_{level}", f"{DEVICE}[gm]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def corner_names():
    names = ["vbn_v", "self_ratio"]
    for level in LEVELS_MV:
        names += [f"ratio_{level}", f"gds_{level}", f"gm_{level}"]
    return names


def mismatch_deck(seed, netlist, pdk_root):
    lines = [f"* group_sink mismatch, seed {seed}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm",
             f".option seed={seed}", ".temp 27", ".option gmin=1e-15"]
    lines += bench_lines(netlist) + ["", ".control", "op"]
    lines += echo("ratio", f"-i(vsink) / {REFERENCE_A}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sink_range(values):
    """Least and greatest sink ratio over the group-net range, with the level of each."""
    ratios = {level: values[f"ratio_{level}"] for level in LEVELS_MV}
    for level, ratio in ratios.items():
        if not math.isfinite(ratio) or ratio <= 0:
            raise ValueError(f"sink ratio at {level} mV is {ratio}, not a positive number")
    least = min(ratios, key=ratios.get)
    greatest = max(ratios, key=ratios.get)
    return (least, ratios[least]), (greatest, ratios[greatest])


def slopes(values):
    """Sink current per volt over the range: the chord, and the model's gds integrated by Simpson's rule."""
    low, high = LEVELS_MV[0], LEVELS_MV[-1]
    span = (high - low) / 1000
    chord = REFERENCE_A * (values[f"ratio_{high}"] - values[f"ratio_{low}"]) / span
    gds = [values[f"gds_{level}"] for level in (low, MIDDLE_MV, high)]
    if any(not math.isfinite(value) or value <= 0 for value in gds):
        raise ValueError(f"gds {gds} is not positive and finite")
    simpson = (gds[0] + 4 * gds[1] + gds[2]) / 6
    return chord, simpson


def spread(ratios):
    """Sigma (sample) and range of the mismatch ratios."""
    ratios = list(ratios)
    if len(ratios) < 3:
        raise ValueError(f"a spread needs three or more samples, got {len(ratios)}")
    if any(not math.isfinite(value) for value in ratios):
        raise ValueError("a mismatch sample is not finite")
    mean = sum(ratios) / len(ratios)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in ratios) / (len(ratios) - 1))
    if sigma == 0:
        raise ValueError("every sample gave the same ratio, so no mismatch was drawn")
    return mean, sigma, min(ratios), max(ratios)


def problems(name, values):
    found = []
    error = values["self_ratio"] - 1.0
    if not math.isfinite(error) or abs(error) > SELF_TOLERANCE:
        found.append(f"{name}: sink at the diode's drain voltage is {values['self_ratio']:.4f} of the reference")
    return found


def run_corner(corner, netlist, folder):
    output = run_deck(folder, f"{corner['name']}.sp", corner_deck(corner, netlist))
    return figures(output, corner_names())


def run_seed(seed, netlist, folder, pdk_root):
    output = run_deck(folder, f"seed{seed:02d}.sp", mismatch_deck(seed, netlist, pdk_root))
    return figures(output, ["ratio"])["ratio"]


def table_rows(results, mismatch):
    rows = []
    for name, values in results.items():
        (least_mv, least), (greatest_mv, greatest) = sink_range(values)
        chord, simpson = slopes(values)
        gm_id = values[f"gm_{MIDDLE_MV}"] / (REFERENCE_A * values[f"ratio_{MIDDLE_MV}"])
        rows += [
            ("vbn", name, f"{values['vbn_v']:.4f}", "V"),
            ("self_ratio", name, f"{values['self_ratio']:.5f}", ""),
            ("sink_min", name, f"{1e6 * REFERENCE_A * least:.4f}", f"uA at {least_mv} mV"),
            ("sink_max", name, f"{1e6 * REFERENCE_A * greatest:.4f}", f"uA at {greatest_mv} mV"),
            ("ratio_min", name, f"{least:.4f}", ""),
            ("ratio_max", name, f"{greatest:.4f}", ""),
            ("slope", name, f"{1e9 * chord:.2f}", "nA/V"),
            ("gds_mean", name, f"{1e9 * simpson:.2f}", "nA/V"),
            ("gm_id", name, f"{gm_id:.2f}", f"1/V at {MIDDLE_MV} mV"),
        ]
    if mismatch is not None:
        mean, sigma, least, greatest = mismatch
        unit = f"at {MIDDLE_MV} mV over {len(SEEDS)} seeds"
        rows += [
            ("mc_mean", "tt_mm", f"{mean:.4f}", unit),
            ("mc_sigma_pct", "tt_mm", f"{100 * sigma:.3f}", unit),
            ("mc_min", "tt_mm", f"{least:.4f}", unit),
            ("mc_max", "tt_mm", f"{greatest:.4f}", unit),
        ]
    return rows


def write_table(rows, path=CSV):
    lines = [BANNER, "figure,corner,value,unit"] + [",".join(row) for row in rows]
    if path is not None:
        Path(path).write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def read_table(path=CSV):
    """The committed table as {(figure, corner): value}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing (python -m analysis.group_sink writes it)")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != BANNER:
        raise ValueError(f"{path} does not start with {BANNER!r}")
    if len(lines) < 3 or lines[1] != "figure,corner,value,unit":
        raise ValueError(f"{path} has no header and rows")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != 4:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}: line {number} holds {fields[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number} is not finite")
        table[(fields[0], fields[1])] = value
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--no-mismatch", action="store_true")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        sys.exit(f"group_sink: {netlist} is missing (signoff extract writes it)")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    table = corners()
    names = args.corners or list(table)

    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = pool.map(lambda name: run_corner(table[name], netlist, FOLDER / "corners"), names)
            results = dict(zip(names, runs))
            mismatch = None
            if not args.no_mismatch:
                ratios = list(pool.map(lambda seed: run_seed(seed, netlist, FOLDER / "mismatch", pdk_root), SEEDS))
                mismatch = spread(ratios)
        rows = table_rows(results, mismatch)
    except (SimulationError, ValueError) as error:
        sys.exit(f"group_sink: {error}")

    # a partial run prints its rows and leaves the committed table alone
    partial = args.corners or args.no_mismatch
    print(write_table(rows, None if partial else CSV))
    found = [problem for name, values in results.items() for problem in problems(name, values)]
    if found:
        sys.exit("group_sink: " + "; ".join(found))


if __name__ == "__main__":
    main()
