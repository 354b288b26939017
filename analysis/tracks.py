import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse.csgraph import connected_components

from analysis.kit import RESCAP, ROOT, corners

LAYOUT = ROOT / "build" / "tile" / "line_detector" / "line_detector.mag"
SWITCHES = ROOT / "analysis" / "merge_switch.csv"
CSV = ROOT / "analysis" / "tracks.csv"
BANNER = "# written by analysis/tracks.py"
COLUMNS = ("tile,n,k,sink_ua,switches,corner,rsh_mohm,via_pixel_ohm,switch_ohm,branch_ohm,"
           "centroid_uv,centroid_winner,centroid_within,maximum_uv,maximum_winner,maximum_within")

BUDGET_V = 0.3e-3

# merge_switch.csv comes from signoff's extraction, which has no wire resistance; magic's resistance
# extraction of the cell adds 5.4 ohm between its pins at ss, 125 C, and it is added at every corner
SWITCH_WIRING_OHM = 5.4
LAMBDA_UM = 0.01
MODES = ("centroid", "maximum")

# magic's cut rules (border, cut, space) for the arrays it draws under a contact area
VIA1_SQUARES_NM = (55, 150, 170)
VIA2_SQUARES_NM = (40, 200, 200)

TAP = re.compile(r"tap(?:(\d+)|_sink(\d+)|_merge(\d+)_(\d+)([ab]))")
TRACK_LABEL = re.compile(r"sink(\d+)")
NUMBER = re.compile(r"(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|;|$)")
FIELD = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Tap:
    name: str
    kind: str
    index: int
    side: str
    x: float
    y: float
    track: int
    via1_cuts: int


@dataclass(frozen=True)
class Layout:
    unit: float
    tracks: dict
    taps: dict
    via2_cuts: int
    twins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Kit:
    sheet: float
    via1: float
    via2: float
    sheet4: float = math.inf


# configuration and switch table

def read_config(path=LAYOUT):
    """The dict that the tiler wrote into the tile's layout as its tile_dict property."""
    unit, entries = read_mag(path)
    found = [words[2:] for section, words, where in entries
             if section == "<< properties >>" and words[:2] == ["string", "tile_dict"]]
    if len(found) != 1:
        raise LayoutError(f"{path} holds {len(found)} tile_dict properties, not one")
    words = found[0]
    if len(words) % 2:
        raise LayoutError(f"{path}: tile_dict {' '.join(words)!r} is not a list of key value pairs")
    values = dict(zip(words[::2], words[1::2]))
    try:
        config = {"n": int(values["n"]), "k": int(values["k"]), "sink_current": float(values["sink_current"])}
    except (KeyError, ValueError) as error:
        raise LayoutError(f"{path}: cannot read {error} from tile_dict {' '.join(words)!r}") from None
    if not 2 <= config["k"] <= config["n"] or not 0 < config["sink_current"] < math.inf:
        raise LayoutError(f"{path}: n {config['n']}, k {config['k']}, sink_current {config['sink_current']} "
                          "make no detector")
    return config


def read_switches(path, names):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    table = {}
    for row in csv.DictReader(lines):
        try:
            table[row["corner"]] = float(row["ron_ohm"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: cannot read the on-resistance in {row}") from None
    for name in names:
        if name not in table:
            raise ValueError(f"{path} has no corner {name}")
        if not math.isfinite(table[name]) or table[name] <= 0:
            raise ValueError(f"{path}: on-resistance {table[name]} at {name} is not a resistance")
    return {name: table[name] for name in names}


# kit resistances

def ngspice():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice"


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def resistor(models, params, name, key, temperature):
    """A kit resistor's value at a temperature, from its model card and the corner's parameters."""
    values = []
    for field in (key, "tc1r", "tc2r", "tnom"):
        try:
            text = models[name][field].strip("{}")
        except KeyError:
            raise ValueError(f"the kit's model {name} has no {field}") from None
        try:
            values.append(float(text))
        except ValueError:
            if text not in params:
                raise ValueError(f"the kit sets no {text} for {name}") from None
            values.append(params[text])
    value, tc1, tc2, tnom = values
    delta = temperature - tnom
    return value * (1 + tc1 * delta + tc2 * delta ** 2)


def read_kit(corner, folder=None):
    res, cap = corner.get("res"), corner.get("cap")
    if res not in RESCAP or cap not in RESCAP or (res is None) != (cap is None):
        raise ValueError(f"corner {corner['name']}: res {res!r} and cap {cap!r} must be low or high, and set together")
    folder = Path(folder) if folder else ngspice()
    files = [folder / "sky130_fd_pr__model__r+c.model.spice",
             folder / "r+c" / f"res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice"]

    # the corner file is read last, so that its values win
    params, models = {}, {}
    for path in files:
        try:
            text = path.read_text()
        except OSError as error:
            raise ValueError(f"cannot read {path}: {error.strerror}") from None
        for statement in statements(text):
            words = statement.split()
            if words[0].lower() == ".param":
                params.update((name, float(value)) for name, value in NUMBER.findall(statement))
            elif words[0].lower() == ".model" and len(words) > 2:
                models[words[1]] = dict(FIELD.findall(statement))

    temperature = corner["temp"]
    return Kit(sheet=resistor(models, params, "sky130_fd_pr__res_generic_m3", "rsh", temperature),
               via1=resistor(models, params, "mrcvia", "res", temperature),
               via2=resistor(models, params, "mrcvia2", "res", temperature),
               sheet4=resistor(models, params, "sky130_fd_pr__res_generic_m4", "rsh", temperature))


# drawn tile

def integers(words, count, where):
    if len(words) != count:
        raise LayoutError(f"{where}: cannot read {' '.join(words)!r}")
    try:
        return [int(word) for word in words]
    except ValueError:
        raise LayoutError(f"{where}: cannot read {' '.join(words)!r}") from None


def read_rect(words, where):
    if words[0] != "rect":
        raise LayoutError(f"{where}: cannot read {' '.join(words)!r}")
    x1, y1, x2, y2 = integers(words[1:], 4, where)
    if x2 <= x1 or y2 <= y1:
        raise LayoutError(f"{where}: empty rect {' '.join(words)!r}")
    return x1, y1, x2, y2


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def inside(x, y, rect):
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


def cuts(rect, unit, squares=VIA1_SQUARES_NM):
    border, size, space = squares
    count = 1
    for length in (rect[2] - rect[0], rect[3] - rect[1]):
        count *= max(0, (round(length * unit * 1000) - 2 * border + space) // (size + space))
    return count


def read_mag(path):
    """The unit of a Magic file and each of its other lines as its section, its words and its place."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{path} is not a Magic layout")

    unit, section, entries = LAMBDA_UM, None, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path.name}:{number}"
        if not words:
            continue
        if words[0] == "<<":
            section = line.strip()
        elif words[0] == "magscale" and section is None:
            scale = integers(words[1:], 2, where)
            if min(scale) <= 0:
                raise LayoutError(f"{where}: cannot read {line.strip()!r}")
            unit = LAMBDA_UM * scale[0] / scale[1]
            continue
        entries.append((section, words, where))
    return unit, entries


def read_layout(path, pixels, groups):
    """Group tracks and sink taps of a tile's top cell."""
    path = Path(path)
    unit, entries = read_mag(path)
    metal3, metal4, via1, labels, uses = [], [], [], [], {}
    use, in_use = None, False
    for section, words, where in entries:
        line = " ".join(words)
        if words[0] == "<<":
            use, in_use = None, False
        elif words[0] == "use":
            if len(words) < 3:
                raise LayoutError(f"{where}: cannot read {line.strip()!r}")
            in_use = True
            use = words[2] if words[1] == "sink_tap" else None
            if use in uses:
                raise LayoutError(f"{where}: a second tap named {use}")
            if use is not None:
                uses[use] = {}
        elif in_use:
            if use is None:
                continue
            if words[0] in ("transform", "box"):
                uses[use][words[0]] = integers(words[1:], 6 if words[0] == "transform" else 4, where)
            elif words[0] != "timestamp":
                raise LayoutError(f"{where}: cannot read {line.strip()!r} in tap {use}")
        elif section == "<< metal3 >>":
            metal3.append(read_rect(words, where))
        elif section == "<< metal4 >>":
            metal4.append(read_rect(words, where))
        elif section == "<< via1 >>":
            via1.append(read_rect(words, where))
        elif section == "<< labels >>" and words[0] in ("flabel", "rlabel") and len(words) > 2 \
                and words[1] == "metal3" and TRACK_LABEL.fullmatch(words[-1]):
            start = 3 if words[2] == "s" else 2
            labels.append((int(TRACK_LABEL.fullmatch(words[-1])[1]), integers(words[start:start + 4], 4, where), where))

    # tracks under the group labels
    tracks = {}
    for group, label, where in labels:
        if group >= groups:
            raise LayoutError(f"{where}: label sink{group}, but the tile has {groups} groups")
        if group in tracks:
            raise LayoutError(f"{where}: a second label sink{group}")
        under = [rect for rect in metal3 if inside(label[0], label[1], rect) and inside(label[2], label[3], rect)]
        if len(under) != 1:
            raise LayoutError(f"{where}: label sink{group} lies on {len(under)} metal3 rects, not one")
        tracks[group] = under[0]
    missing = [f"sink{group}" for group in range(groups) if group not in tracks]
    if missing:
        raise LayoutError(f"{path} has no metal3 track labelled {', '.join(missing)}")
    for rect in metal3:
        for group, track in tracks.items():
            if rect != track and touches(rect, track):
                raise LayoutError(f"{path}: metal3 rect {rect} touches track sink{group}")

    # tap centres and their tracks
    hub = groups // 2
    taps = {}
    for name, fields in uses.items():
        match = TAP.fullmatch(name)
        if not match:
            raise LayoutError(f"{path}: sink_tap {name} is no pixel, sink or merge tap")
        if "transform" not in fields or "box" not in fields:
            raise LayoutError(f"{path}: tap {name} has no transform or box")

        # magic writes a use's box in this file's units, not in the units of sink_tap.mag
        a, b, c, d, e, f = fields["transform"]
        x1, y1, x2, y2 = fields["box"]
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        x, y = a * cx + b * cy + c, d * cx + e * cy + f
        if match[1] is not None:
            kind, index, side = "pixel", int(match[1]), ""
            expected, limit = index % groups, pixels
        elif match[2] is not None:
            kind, index, side = "sink", int(match[2]), ""
            expected, limit = index, groups
        else:
            kind, index, side = "merge", int(match[3]), match[5]
            expected, limit = index if side == "a" else hub, groups
        if index >= limit or (kind == "merge" and index == hub):
            raise LayoutError(f"{path}: tap {name} belongs to no pixel or group of the tile")
        position = f"({x * unit:.3f}, {y * unit:.3f}) um"
        on = [group for group, track in tracks.items() if inside(x, y, track)]
        if not on:
            raise LayoutError(f"{path}: tap {name} at {position} lies on no track")
        if on != [expected]:
            raise LayoutError(f"{path}: tap {name} at {position} lies on sink{on[0]}, not sink{expected}")

        count = 0
        if kind != "sink":
            column = [rect for rect in via1 if rect[0] <= x <= rect[2]]
            if not column:
                raise LayoutError(f"{path}: tap {name} at {position} has no via1 under it")
            nearest = min(column, key=lambda rect: abs((rect[1] + rect[3]) / 2 - y))
            count = cuts(nearest, unit)
            if count == 0:
                raise LayoutError(f"{path}: the via1 under tap {name} holds no cut")
        taps[name] = Tap(name, kind, index, side, x, y, expected, count)

    # each branch of the star holds one or more switches, each with both of its taps
    wanted = ([f"tap{pixel}" for pixel in range(pixels)] + [f"tap_sink{group}" for group in range(groups)]
              + [f"tap_merge{group}_0{side}" for group in range(groups) if group != hub for side in "ab"])
    wanted += [name[:-1] + side for name, tap in taps.items() if tap.kind == "merge" for side in "ab"]
    missing = [name for name in dict.fromkeys(wanted) if name not in taps]
    if missing:
        raise LayoutError(f"{path} has no {', '.join(missing)}")

    # a metal4 twin runs over the whole length of a track and is joined to it at every tap
    twins = {}
    for group, track in tracks.items():
        over = [rect for rect in metal4 if rect[0] == track[0] and rect[2] == track[2] and touches(rect, track)]
        if len(over) > 1:
            raise LayoutError(f"{path}: track sink{group} has {len(over)} metal4 twins")
        if over:
            twins[group] = over[0]
    return Layout(unit, tracks, taps, read_tap_cuts(path.parent / "sink_tap.mag"), twins)


def read_tap_cuts(path):
    """Via2 cuts of the sink_tap cell."""
    unit, entries = read_mag(path)
    count = 0
    for section, words, where in entries:
        if section == "<< via2 >>" and words[0] != "<<":
            count += cuts(read_rect(words, where), unit, VIA2_SQUARES_NM)
    if count == 0:
        raise LayoutError(f"{path} holds no via2 cut")
    return count


# resistor network

def tap_via(tap, kit, via2_cuts):
    return kit.via2 / via2_cuts + kit.via1 / tap.via1_cuts


def connect(conductance, first, second, resistance):
    if not math.isfinite(resistance) or resistance <= 0:
        raise ValueError(f"a branch of {resistance} ohm")
    for a, b in ((first, second), (second, first)):
        conductance[a, a] += 1 / resistance
        conductance[a, b] -= 1 / resistance


class Network:
    """Tracks as resistor lines between their taps, with the merge switches as a second set of branches."""

    def __init__(self, layout, kit, switch_ohm):
        self.groups = len(layout.tracks)
        taps = layout.taps
        nodes = {}
        for group in sorted(layout.tracks):
            for x in sorted({tap.x for tap in taps.values() if tap.track == group}):
                nodes[group, x] = len(nodes)
        self.size = len(nodes)

        # the via3 that joins a twin to its track at each tap is left out
        self.open = np.zeros((self.size, self.size))
        for group, track in layout.tracks.items():
            per_length = (track[3] - track[1]) / kit.sheet
            if group in layout.twins:
                twin = layout.twins[group]
                per_length += (twin[3] - twin[1]) / kit.sheet4
            xs = sorted(x for line, x in nodes if line == group)
            for left, right in zip(xs, xs[1:]):
                connect(self.open, nodes[group, left], nodes[group, right], (right - left) / per_length)

        def node(tap):
            return nodes[tap.track, tap.x]

        self.pixels = {tap.index: node(tap) for tap in taps.values() if tap.kind == "pixel"}
        self.vias = {tap.index: tap_via(tap, kit, layout.via2_cuts) for tap in taps.values() if tap.kind == "pixel"}
        self.sinks = {tap.index: node(tap) for tap in taps.values() if tap.kind == "sink"}

        # merge_switch.csv measures the cell from pin to pin, so the vias of both taps are added
        self.closed = self.open.copy()
        self.branches = {}
        for tap in taps.values():
            if tap.kind == "merge" and tap.side == "a":
                other = taps[tap.name[:-1] + "b"]
                resistance = switch_ohm + tap_via(tap, kit, layout.via2_cuts) + tap_via(other, kit, layout.via2_cuts)
                connect(self.closed, node(tap), node(other), resistance)
                self.branches[tap.name[:-1]] = resistance

    def group(self, pixel):
        return pixel % self.groups


def node_voltages(conductance, injected):
    """Node voltages, one column for each column of injected currents, with one node of every connected part
    held at zero."""
    count, labels = connected_components(conductance != 0, directed=False)
    voltages = np.zeros(injected.shape)
    total = np.abs(injected).sum(axis=0)
    for label in range(count):
        members = np.flatnonzero(labels == label)
        if np.any(np.abs(injected[members].sum(axis=0)) > 1e-9 * total):
            raise ValueError("the currents into an isolated part of the network do not balance")
        free = members[1:]
        if len(free):
            voltages[free] = np.linalg.solve(conductance[np.ix_(free, free)], injected[free])
    return voltages


def solve_all(network, winners, mode, current):
    """Each winner's source voltage (its tap plus its vias) and the node voltages, a column for each winner."""
    injected = np.zeros((network.size, len(winners)))
    if mode == "centroid":
        delivered, conductance = current, network.open
        for column, winner in enumerate(winners):
            injected[network.sinks[network.group(winner)], column] -= current
    elif mode == "maximum":
        delivered, conductance = network.groups * current, network.closed
        for sink in network.sinks.values():
            injected[sink] -= current
    else:
        raise ValueError(f"mode {mode!r} is not one of {MODES}")
    nodes = [network.pixels[winner] for winner in winners]
    injected[nodes, range(len(winners))] += delivered
    voltages = node_voltages(conductance, injected)
    sources = [voltages[node, column] + delivered * network.vias[winner]
               for column, (winner, node) in enumerate(zip(winners, nodes))]
    return sources, voltages


def solve(network, winner, mode, current):
    """The winner's source voltage (its tap plus its vias) and every node voltage."""
    sources, voltages = solve_all(network, [winner], mode, current)
    return sources[0], voltages[:, 0]


def drops(network, mode, current):
    """Greatest difference between each winner's source and the other pixel taps it competes with."""
    winners = sorted(network.pixels)
    sources, voltages = solve_all(network, winners, mode, current)
    found = {}
    for column, winner in enumerate(winners):
        others = [pixel for pixel in network.pixels if pixel != winner
                  and (mode == "maximum" or network.group(pixel) == network.group(winner))]

        # a pixel alone in its group has nothing to be offset against in centroid mode
        if not others:
            continue
        found[winner] = max(abs(sources[column] - voltages[network.pixels[pixel], column]) for pixel in others)
    return found


def worst(found):
    if not found:
        raise ValueError("no winners")
    for winner, drop in found.items():
        if not math.isfinite(drop) or drop <= 0:
            raise ValueError(f"the drop for winner {winner} is {drop}, not a positive voltage")
    # groups of equal span tie to rounding, so a tie goes to the lowest pixel
    top = max(found.values())
    winner = min(pixel for pixel, drop in found.items() if drop >= top * (1 - 1e-9))
    return winner, found[winner]


def within(drop):
    return drop < BUDGET_V


# corners

def study(layout, kit, switch_ohm, current):
    network = Network(layout, kit, switch_ohm)
    row = {"rsh_mohm": 1e3 * kit.sheet, "via_pixel_ohm": max(network.vias.values()), "switch_ohm": switch_ohm,
           "branch_ohm": max(network.branches.values(), default=float("nan"))}
    for mode in MODES:
        found = drops(network, mode, current)

        # with n = k every pixel is alone in its group, so centroid mode has no offset to hold
        if not found and mode == "centroid":
            row.update(centroid_uv=0.0, centroid_winner="-", centroid_within=True)
            continue
        winner, drop = worst(found)
        row[f"{mode}_uv"] = 1e6 * drop
        row[f"{mode}_winner"] = winner
        row[f"{mode}_within"] = within(drop)
    return row


def switches_per_branch(layout):
    """Merge switches on each branch of the star, which the tiler draws alike on every branch."""
    counts = {}
    for tap in layout.taps.values():
        if tap.kind == "merge" and tap.side == "a":
            counts[tap.index] = counts.get(tap.index, 0) + 1
    if len(set(counts.values())) != 1:
        raise LayoutError(f"the branches of the star hold {sorted(counts.items())} switches, not one count")
    return counts.popitem()[1]


def tile_rows(path, table, names, switches):
    """One row for each corner of the tile drawn in path, at the dict that the tile was built from."""
    config = read_config(path)
    layout = read_layout(path, config["n"], config["k"])
    tile = {"tile": Path(path).stem, "n": config["n"], "k": config["k"], "sink_ua": 1e6 * config["sink_current"],
            "switches": switches_per_branch(layout)}
    return [{**tile, "corner": name,
             **study(layout, read_kit(table[name]), switches[name] + SWITCH_WIRING_OHM, config["sink_current"])}
            for name in names]


def problems(row):
    return [f"{row['tile']} {row['corner']}: {mode} mode drops {row[f'{mode}_uv']:.1f} uV at winner "
            f"{row[f'{mode}_winner']}, {1e6 * BUDGET_V:.0f} uV allowed" for mode in MODES if not row[f"{mode}_within"]]


def format_row(row):
    words = {True: "yes", False: "no"}
    return (f"{row['tile']},{row['n']},{row['k']},{row['sink_ua']:.3g},{row['switches']},{row['corner']},"
            f"{row['rsh_mohm']:.2f},{row['via_pixel_ohm']:.3f},{row['switch_ohm']:.2f},{row['branch_ohm']:.2f},"
            f"{row['centroid_uv']:.2f},{row['centroid_winner']},{words[row['centroid_within']]},"
            f"{row['maximum_uv']:.2f},{row['maximum_winner']},{words[row['maximum_within']]}")


def write_table(rows, path=CSV):
    lines = [BANNER, COLUMNS] + [format_row(row) for row in rows]
    if path is not None:
        Path(path).write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def print_table(rows):
    print(f"{'tile':14} {'corner':8} {'rsh':>8} {'via':>7} {'switch':>7} {'branch':>7} {'centroid':>9} {'winner':>6}"
          f" {'ok':>3} {'maximum':>9} {'winner':>6} {'ok':>3}")
    print(f"{'':14} {'':8} {'mohm/sq':>8} {'ohm':>7} {'ohm':>7} {'ohm':>7} {'uV':>9} {'':>6} {'':>3} {'uV':>9}")
    for row in rows:
        marks = {mode: "yes" if row[f"{mode}_within"] else "no" for mode in MODES}
        print(f"{row['tile']:14} {row['corner']:8} {row['rsh_mohm']:8.2f} {row['via_pixel_ohm']:7.3f}"
              f" {row['switch_ohm']:7.2f} {row['branch_ohm']:7.2f} {row['centroid_uv']:9.2f}"
              f" {row['centroid_winner']:>6} {marks['centroid']:>3} {row['maximum_uv']:9.2f}"
              f" {row['maximum_winner']:6} {marks['maximum']:>3}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("layouts", nargs="*", type=Path)
    parser.add_argument("--layout", action="append", type=Path, default=[])
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--csv", type=Path, help="write the table here; only a run over every corner may")
    args = parser.parse_args(argv)
    layouts = args.layouts + args.layout or [LAYOUT]

    try:
        table = corners()
        names = args.corners or list(table)
        unknown = [name for name in names if name not in table]
        if unknown:
            raise ValueError(f"no corner {', '.join(unknown)} in the limits")
        if args.csv and names != list(table):
            raise ValueError("a table is written only from a run over every corner")
        switches = read_switches(SWITCHES, names)
        rows = [row for path in layouts for row in tile_rows(path, table, names, switches)]
    except (OSError, ValueError) as error:
        sys.exit(f"tracks: {error}")

    print_table(rows)
    if args.csv:
        write_table(rows, args.csv)
    found = [problem for row in rows for problem in problems(row)]
    if found:
        sys.exit("tracks: " + "; ".join(found))


if __name__ == "__main__":
    main()
