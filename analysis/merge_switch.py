import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from analysis.kit import ROOT, SimulationError, corners, figures, header, run_deck

NETLIST = ROOT / "build" / "extracted" / "merge_switch.spice"
CSV = ROOT / "analysis" / "merge_switch.csv"
FOLDER = ROOT / "build" / "merge_switch"
BANNER = "# written by analysis/merge_switch.py"
COLUMNS = "corner,ron_ohm,ron_level_mv,drop_end_mv,drop_hub_mv,drop_worst_mv,leak_na"

VR_ON = 1.8
LEVELS_MV = tuple(range(250, 501, 50))
PROBE_MV = 0.5
LEAK_PAIR_V = (0.25, 0.5)
JOBS = 2

GROUPS = 5
HUB = 2
SINK_A = 1.5e-6
SWITCH_DROP_MAX_MV = 0.2
LEAK_MAX_NA = 15.0


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def corner_deck(corner, netlist):
    low, high = LEAK_PAIR_V
    lines = header(corner, "merge_switch on-resistance and leakage")
    lines += [f".include {Path(netlist).resolve()}", f"von on 0 {VR_ON}", "voff off 0 0", ""]

    # closed: both sides at the group-net level, PROBE_MV apart
    for level in LEVELS_MV:
        lines += [f"va{level} a{level} 0 {(level + PROBE_MV / 2) / 1000}",
                  f"vb{level} b{level} 0 {(level - PROBE_MV / 2) / 1000}",
                  f"xon{level} a{level} b{level} on 0 merge_switch"]

    # open: the group nets at either end of their range, both ways round
    lines += ["", f"vhigh high 0 {high}", f"vlow low 0 {low}",
              "vsa_up sa_up high 0", "vsb_up low sb_up 0", "xup sa_up sb_up off 0 merge_switch",
              "vsb_down sb_down high 0", "vsa_down low sa_down 0", "xdown sa_down sb_down off 0 merge_switch"]

    lines += ["", ".control", "op"]
    for level in LEVELS_MV:
        lines += echo(f"ron_{level}", f"{PROBE_MV / 1000} / i(vb{level})")
    for name in ("sa_up", "sb_up", "sb_down", "sa_down"):
        lines += echo(f"leak_{name}", f"1e9 * i(v{name})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def corner_names():
    return [f"ron_{level}" for level in LEVELS_MV] + [f"leak_{name}" for name in ("sa_up", "sb_up", "sb_down", "sa_down")]


def worst_ron(values):
    """Greatest on-resistance over the group-net range, with its level."""
    resistances = {level: values[f"ron_{level}"] for level in LEVELS_MV}
    for level, resistance in resistances.items():
        if not math.isfinite(resistance) or resistance <= 0:
            raise ValueError(f"on-resistance at {level} mV is {resistance}, not a positive number")
    level = max(resistances, key=resistances.get)
    return level, resistances[level]


def leakage(values):
    """Greatest current drawn through either open switch terminal, in nA."""
    currents = [values[f"leak_{name}"] for name in ("sa_up", "sb_up", "sb_down", "sa_down")]
    if any(not math.isfinite(current) for current in currents):
        raise ValueError(f"leakage {currents} is not finite")
    return max(abs(current) for current in currents)


def star_drops(resistances, hub=HUB, sink=SINK_A):
    """Greatest drop between two group nets for a winner in each group of a star of switches.

    resistances[g] is the switch from group g to the hub (the hub's own entry is ignored).
    Every group sinks `sink`, and the winner's group carries all of them in, so it injects
    (groups - 1) * sink into the network and every other group draws sink from it.
    """
    groups = len(resistances)
    if not 0 <= hub < groups or groups < 2:
        raise ValueError(f"hub {hub} is not one of {groups} groups")
    conductance = np.zeros((groups, groups))
    for group, resistance in enumerate(resistances):
        if group == hub:
            continue
        if not math.isfinite(resistance) or resistance <= 0:
            raise ValueError(f"switch {group} has resistance {resistance}")
        for a, b in ((group, hub), (hub, group)):
            conductance[a, a] += 1.0 / resistance
            conductance[a, b] -= 1.0 / resistance
    others = [group for group in range(groups) if group != hub]
    reduced = conductance[np.ix_(others, others)]
    drops = []
    for winner in range(groups):
        injected = np.full(groups, -sink)
        injected[winner] += groups * sink
        voltages = np.zeros(groups)
        voltages[others] = np.linalg.solve(reduced, injected[others])
        drops.append(float(voltages.max() - voltages.min()))
    return drops


def summary(values):
    level, resistance = worst_ron(values)
    drops = star_drops([resistance] * GROUPS)
    end = max(drop for group, drop in enumerate(drops) if group != HUB)
    return {"ron_ohm": resistance, "ron_level_mv": level, "drop_end_mv": 1e3 * end,
            "drop_hub_mv": 1e3 * drops[HUB], "drop_worst_mv": 1e3 * max(drops), "leak_na": leakage(values)}


def problems(name, row):
    found = []
    if not row["drop_worst_mv"] < SWITCH_DROP_MAX_MV:
        found.append(f"{name}: switches alone drop {row['drop_worst_mv']:.3f} mV, {SWITCH_DROP_MAX_MV} mV allowed")
    if not row["leak_na"] < LEAK_MAX_NA:
        found.append(f"{name}: an open switch leaks {row['leak_na']:.3g} nA, {LEAK_MAX_NA} nA allowed")
    return found


def run_corner(corner, netlist, folder):
    output = run_deck(folder, f"{corner['name']}.sp", corner_deck(corner, netlist))
    return figures(output, corner_names())


def format_row(name, row):
    return (f"{name},{row['ron_ohm']:.2f},{row['ron_level_mv']},{row['drop_end_mv']:.4f},"
            f"{row['drop_hub_mv']:.4f},{row['drop_worst_mv']:.4f},{row['leak_na']:.3g}")


def write_table(rows, path=CSV):
    lines = [BANNER, COLUMNS] + [format_row(name, row) for name, row in rows.items()]
    if path is not None:
        Path(path).write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corners", nargs="*")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        sys.exit(f"merge_switch: {netlist} is missing (signoff extract writes it)")
    table = corners()
    names = args.corners or list(table)

    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = list(pool.map(lambda name: run_corner(table[name], netlist, FOLDER / "corners"), names))
        rows = {name: summary(values) for name, values in zip(names, runs)}
    except (SimulationError, ValueError) as error:
        sys.exit(f"merge_switch: {error}")

    # a partial run or another netlist prints its rows and leaves the committed table alone
    committed = not args.corners and netlist.resolve() == NETLIST.resolve()
    print(write_table(rows, CSV if committed else None))
    found = [problem for name, row in rows.items() for problem in problems(name, row)]
    if found:
        sys.exit("merge_switch: " + "; ".join(found))


if __name__ == "__main__":
    main()
