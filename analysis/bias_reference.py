import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis.kit import ROOT, SimulationError, corners, figures, header, run_deck
from analysis.mirror import OUTPUT_V, PHOTODIODE_AREA_UM2, PHOTODIODE_PERIMETER_UM

CELL = ROOT / "build" / "extracted" / "bias_reference.spice"
MIRROR = ROOT / "build" / "extracted" / "input_mirror.spice"
CSV = ROOT / "analysis" / "bias_reference.csv"
FOLDER = ROOT / "build" / "bias_reference"
BANNER = "# written by analysis/bias_reference.py"

REFERENCE_A = 1.5e-6
SINK_DRAIN_V = 0.4
STARVE_DRAIN_V = 0.9
FILTER_TEST_V = (0.7, 0.6)
PHOTOCURRENTS = (0.1e-9, 1e-9, 10e-9, 100e-9)
SIGNAL_MAX_A = 10e-9
PD_MIN_V = 0.2
PD_MAX_V = 0.5
SUPPLY_MAX_A = 0.5e-6
STARVE_MIN_A = 75e-9
STARVE_MAX_A = 130e-9
STARVED = (("starve_p_a", "pfet on vsp"), ("starve_n_a", "nfet on vsn"))

PD_NAMES = tuple(f"pd_v_{index}" for index in range(len(PHOTOCURRENTS)))
NAMES = ("vbn_v", "vcasc_v", "vsp_v", "vsn_v", "replica_pd_v", "supply_a", "sink_a", "starve_p_a",
         "starve_n_a", "filter_ohm") + PD_NAMES

COLUMNS = ("corner", "vbn_v", "vcasc_v", "vsp_v", "vsn_v", "replica_pd_v", "supply_ua", "sink_ua",
           "starve_p_na", "starve_n_na", "filter_kohm", "pd_0p1na_v", "pd_1na_v", "pd_10na_v", "pd_100na_v")
SCALE = {"supply_ua": ("supply_a", 1e6), "sink_ua": ("sink_a", 1e6), "starve_p_na": ("starve_p_a", 1e9),
         "starve_n_na": ("starve_n_a", 1e9), "filter_kohm": ("filter_ohm", 1e-3),
         "pd_0p1na_v": ("pd_v_0", 1), "pd_1na_v": ("pd_v_1", 1), "pd_10na_v": ("pd_v_2", 1),
         "pd_100na_v": ("pd_v_3", 1)}


def echo(name, expression):
    return f'echo "{name} = $&{expression}"'


def deck(corner, cell_text, mirror_text):
    vdd = corner["vdd"]
    lines = header(corner, "bias_reference operating points") + [cell_text.strip(), mirror_text.strip()]

    # the cell alone on its own supply, fed from an ideal reference
    lines += [f"vcell VDDC 0 {vdd}",
              f"iref 0 ibias {REFERENCE_A:g}",
              "xbias ibias vbn vcasc vsp vsn VDDC 0 bias_reference"]

    # loads: a group sink on vbn and the two starving devices
    lines += [f"vload VDDL 0 {vdd}",
              f"vsink sinkd 0 {SINK_DRAIN_V}",
              "xsink sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4",
              f"vstarvep starvepd 0 {STARVE_DRAIN_V}",
              "xstarvep starvepd vsp VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=4",
              f"vstarven starvend 0 {STARVE_DRAIN_V}",
              "xstarven starvend vsn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4"]

    # a second copy with ibias and vbn forced, for the filter resistance
    high, low = FILTER_TEST_V
    lines += [f"vtest VDDT 0 {vdd}",
              f"vfilterhigh testibias 0 {high}",
              f"vfilterlow testvbn 0 {low}",
              "xtest testibias testvbn testvcasc testvsp testvsn VDDT 0 bias_reference"]

    # input mirrors on vcasc and vbn, each with the photodiode estimate
    for index, current in enumerate(PHOTOCURRENTS):
        lines += [f"xmirror{index} pd{index} a{index} vcasc vbn VDDL 0 input_mirror",
                  f"va{index} a{index} 0 {OUTPUT_V}",
                  f"xdiode{index} 0 pd{index} sky130_fd_pr__model__parasitic__diode_ps2dn "
                  f"area={PHOTODIODE_AREA_UM2:g} perim={PHOTODIODE_PERIMETER_UM:g}",
                  f"iph{index} pd{index} 0 dc {current:g}"]

    lines += [".control", "op",
              echo("vbn_v", "v(vbn)"),
              echo("vcasc_v", "v(vcasc)"),
              echo("vsp_v", "v(vsp)"),
              echo("vsn_v", "v(vsn)"),
              echo("replica_pd_v", "v(xbias.rp)"),
              "let supply = -i(vcell)",
              echo("supply_a", "supply"),
              "let sink = -i(vsink)",
              echo("sink_a", "sink"),
              echo("starve_p_a", "i(vstarvep)"),
              "let starven = -i(vstarven)",
              echo("starve_n_a", "starven"),
              f"let filter = {high - low:g} / i(vfilterlow)",
              echo("filter_ohm", "filter")]
    lines += [echo(name, f"v(pd{index})") for index, name in enumerate(PD_NAMES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, cell, mirror, folder):
    for path in (cell, mirror):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing (signoff extract writes it)")
    text = deck(corner, Path(cell).read_text(), Path(mirror).read_text())
    output = run_deck(Path(folder) / corner["name"], "bias.sp", text)
    return figures(output, NAMES)


def row(name, values):
    result = {"corner": name}
    for column in COLUMNS[1:]:
        key, scale = SCALE.get(column, (column, 1))
        result[column] = values[key] * scale
    return result


def signal_pd(values):
    """pd over the signal range, photocurrents up to SIGNAL_MAX_A."""
    found = [values[name] for name, current in zip(PD_NAMES, PHOTOCURRENTS) if current <= SIGNAL_MAX_A]
    if not found:
        raise ValueError("no photocurrent in the signal range")
    for value in found:
        if not math.isfinite(value):
            raise ValueError(f"pd is {value}")
    return min(found), max(found)


def problems(values):
    found = []
    low, high = signal_pd(values)
    if low < PD_MIN_V:
        found.append(f"pd falls to {low:.3f} V, below {PD_MIN_V} V")
    if high > PD_MAX_V:
        found.append(f"pd rises to {high:.3f} V, above {PD_MAX_V} V")
    supply = values["supply_a"]
    if not math.isfinite(supply) or supply > SUPPLY_MAX_A:
        found.append(f"the cell draws {supply * 1e6:.3f} uA, more than {SUPPLY_MAX_A * 1e6:g} uA")
    for key, label in STARVED:
        current = values[key]
        if not math.isfinite(current) or not STARVE_MIN_A <= current <= STARVE_MAX_A:
            found.append(f"the {label} carries {current * 1e9:.1f} nA, outside "
                         f"{STARVE_MIN_A * 1e9:g} nA to {STARVE_MAX_A * 1e9:g} nA")
    return found


def extremes(results):
    """Lowest and highest signal-range pd and the largest supply, each with its corner."""
    if not results:
        raise ValueError("no corner results")
    lowest = highest = largest = None
    for name, values in results.items():
        low, high = signal_pd(values)
        supply = values["supply_a"]
        if not math.isfinite(supply):
            raise ValueError(f"{name}: supply is {supply}")
        if lowest is None or low < lowest[1]:
            lowest = (name, low)
        if highest is None or high > highest[1]:
            highest = (name, high)
        if largest is None or supply > largest[1]:
            largest = (name, supply)
    return {"pd_low": lowest, "pd_high": highest, "supply": largest}


def write_table(rows, path=CSV):
    with open(path, "w", newline="") as handle:
        handle.write(BANNER + "\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for entry in rows:
            writer.writerow([entry["corner"]] + [f"{entry[column]:.4g}" for column in COLUMNS[1:]])


def read_table(path=CSV):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0] != BANNER:
        raise ValueError(f"{path} does not start with {BANNER!r}")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ValueError(f"{path} has columns {reader.fieldnames}, expected {list(COLUMNS)}")
    rows = []
    for entry in reader:
        parsed = {"corner": entry["corner"]}
        for column in COLUMNS[1:]:
            try:
                value = float(entry[column])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {entry['corner']} {column} is {entry[column]!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {entry['corner']} {column} is {value}")
            parsed[column] = value
        rows.append(parsed)
    if not rows:
        raise ValueError(f"{path} holds no corner")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--mirror", default=str(MIRROR))
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    for path in (args.cell, args.mirror):
        if not Path(path).is_file():
            sys.exit(f"bias_reference: {path} is missing (signoff extract writes it)")
    table = corners()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(table, pool.map(
            lambda name: simulate(table[name], args.cell, args.mirror, FOLDER), table)))

    rows = [row(name, values) for name, values in results.items()]
    write_table(rows, args.csv)
    print(Path(args.csv).read_text(), end="")

    found = [f"{name}: {problem}" for name, values in results.items() for problem in problems(values)]
    worst = extremes(results)
    print(f"pd over 0.1 nA to 10 nA: {worst['pd_low'][1]:.3f} V ({worst['pd_low'][0]}) to "
          f"{worst['pd_high'][1]:.3f} V ({worst['pd_high'][0]}); largest supply "
          f"{worst['supply'][1] * 1e6:.3f} uA ({worst['supply'][0]})")
    if found:
        sys.exit("bias_reference: " + "; ".join(found))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"bias_reference: {error}")
