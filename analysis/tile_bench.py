#!/usr/bin/env python3
import argparse
import math
import re
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

from analysis import kit
from analysis.kit import ROOT, SimulationError, corners, run_deck
from analysis.mirror import PHOTODIODE_PERIMETER_UM, REFERENCE_A, read_columns, read_subckt

BUILD = ROOT / "build" / "tile_bench"
EXTRACTED = ROOT / "build" / "extracted" / "line_detector.spice"
TILE = "line_detector"
RAILS = ("VDD", "VSS", "VDDD", "VSSD")

GROUPS = 5
FIRST = 8
MOVE_PX = 7
MOVE_AT_S = 10e-6
BIT_LOAD_F = 10e-12
DIM_A = 0.1e-9
BRIGHT_A = 1e-9
RAIL_MARGIN_V = 0.1
POWER_UP_RAMP_S = 2e-6
POWER_UP_S = 150e-6
STEP_S = 0.5e-6
TRANSIENT_S = 200e-6
LONG_TRANSIENT_S = 400e-6
CONTINUATION_STEPS = 10
CONTINUATION_FRACTION = 0.1
CSV = ROOT / "analysis" / "tile_op.csv"
BANNER = "# written by analysis/tile_bench.py"
PHOTODIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"

# ngspice's own ways to an operating point, each named by the note it prints when it starts
STEPPING = {"gmin": re.compile(r"starting (dynamic|true|spice3) gmin stepping", re.I),
            "source": re.compile(r"starting source stepping", re.I),
            "transient": re.compile(r"transient op started", re.I)}
SOURCES = {"vdd", "vddd", "vss", "vssd", "vbias", "vr", "bias_supply", "time"}


@dataclass
class Tile:
    """The extracted tile's body, to be written at top level so that a frame reaches its internal nets."""
    pixels: int
    body: list


def read_tile(path=EXTRACTED, name=TILE):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing (signoff extract writes it)")
    ports, body = read_subckt(path.read_text(), name)
    pixels = sum(1 for port in ports if re.fullmatch(r"bit\d+", port))
    expected = ([f"bit{pixel}" for pixel in range(pixels)] + [f"out{pixel}" for pixel in range(pixels)]
                + ["ibias", "vr", *RAILS])
    if pixels == 0 or ports != expected:
        raise SimulationError(f"{path}: {name} has ports {' '.join(ports)}, expected bit, out, ibias, vr and rails")
    return Tile(pixels, with_perimeter(body, pixels))


def with_perimeter(body, pixels):
    """The body with the drawn perimeter given to every extracted photodiode junction.

    Magic writes the ps2dn junction with its area only. A second junction beside it with area=0 is not usable,
    because the kit's diode scales its rs by the area: with a zero area ngspice's junction carries nothing and
    needs gmin stepping, and on the tile it put NaN on every node."""
    found = {}
    lines = []
    for line in body:
        tokens = line.split()
        if PHOTODIODE in tokens:
            if any(token.lower().startswith(("perim=", "pj=")) for token in tokens):
                raise SimulationError(f"the extracted photodiode {tokens[0]} has a perimeter already")
            found.setdefault(tokens[2], []).append(tokens[0])
            line = f"{line} perim={PHOTODIODE_PERIMETER_UM:g}"
        lines.append(line)
    missing = [pixel for pixel in range(pixels) if len(found.get(f"pd{pixel}", ())) != 1]
    if missing:
        raise SimulationError(f"the tile holds no single photodiode on pd{missing[0]}")
    return lines


# frames

@dataclass
class Frame:
    """One deck around the tile: sources, loads, initial guesses and extra cards."""
    corner: dict
    inputs: dict
    mode: str = "centroid"
    nodesets: dict = field(default_factory=dict)
    extra: list = field(default_factory=list)
    # every source rises from zero over this time, for a power-up from the all-zero state
    ramp_s: float = 0.0
    title: str = "tile bench"


def lines(tile, frame):
    vdd = frame.corner["vdd"]
    if frame.mode not in ("centroid", "maximum"):
        raise ValueError(f"unknown mode {frame.mode!r}")
    unknown = [pixel for pixel in frame.inputs if not 0 <= pixel < tile.pixels]
    if unknown:
        raise ValueError(f"no pixel {unknown[0]} on a tile of {tile.pixels}")

    def level(value):
        return f"pwl(0 0 {frame.ramp_s:g} {value:g})" if frame.ramp_s > 0 else f"dc {value:g}"

    text = kit.header(frame.corner, frame.title) + tile.body
    text += [f"vdd VDD 0 {level(vdd)}",
             f"vddd VDDD 0 {level(vdd)}",
             "vss VSS 0 0",
             "vssd VSSD 0 0",
             f"vbias bias_supply 0 {level(vdd)}",
             f"iref bias_supply ibias {level(REFERENCE_A)}",
             f"vr vr 0 {level(vdd if frame.mode == 'maximum' else 0)}"]
    for pixel in range(tile.pixels):
        text += [f"iph{pixel} pd{pixel} VSS {level(frame.inputs.get(pixel, 0))}",
                 f"cbit{pixel} bit{pixel} 0 {BIT_LOAD_F:g}"]
    text += [f".nodeset v({node})={value:.9g}" for node, value in sorted(frame.nodesets.items())]
    # every way to an operating point but plain Newton is shut, so that a state that needs stepping fails the run
    text += [".option gminsteps=0 srcsteps=0"]
    return text + frame.extra


def deck(tile, frame, commands):
    # optran's first three fields override the options above; a step of 0 deselects the transient op
    return "\n".join(lines(tile, frame) + [".control", "optran 1 0 0 0 10u 0", *commands, ".endc", ".end"]) + "\n"


def spot(pixels, first, count=GROUPS, bright=BRIGHT_A, dim=DIM_A):
    if not 0 <= first <= pixels - count:
        raise ValueError(f"a spot of {count} pixels from pixel {first} does not fit {pixels} pixels")
    return {pixel: bright if first <= pixel < first + count else dim for pixel in range(pixels)}


def move_sources(pixels, first, moved, count=GROUPS, step=BRIGHT_A - DIM_A, at=MOVE_AT_S, edge=10e-9):
    """Current sources that take the spot off its first pixels and put it on the moved ones in one edge."""
    old = set(range(first, first + count))
    new = set(range(moved, moved + count))
    if old & new or moved < 0 or moved + count > pixels:
        raise ValueError(f"a spot moved from pixel {first} to pixel {moved} must stay on the tile and leave its pixels")
    ramp = f"pwl(0 0 {at:g} 0 {at + edge:g} {step:g})"
    return ([f"imove{pixel} 0 pd{pixel} {ramp}" for pixel in sorted(old)]
            + [f"imove{pixel} pd{pixel} 0 {ramp}" for pixel in sorted(new)])


# results

def stepping(output):
    """The ways to an operating point that ngspice started, by name."""
    return sorted(name for name, pattern in STEPPING.items() if pattern.search(output))


def node_values(output):
    return kit.printed_values(output)


def physical(values, vdd, pixels, margin=RAIL_MARGIN_V):
    """Refuse a state with a value that is not finite, a node beyond a rail, or no outputs."""
    missing = [name for pixel in range(pixels) for name in (f"out{pixel}", f"bit{pixel}") if name not in values]
    if missing:
        raise SimulationError(f"the state holds no {', '.join(missing[:4])}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"the state holds a value that is not finite ({bad[0]})")
    beyond = [(name, value) for name, value in values.items()
              if "#branch" not in name and not -margin <= value <= vdd + margin]
    if beyond:
        name, value = max(beyond, key=lambda item: max(-margin - item[1], item[1] - vdd - margin))
        raise SimulationError(f"non-physical state: {len(beyond)} nodes beyond the rails, {name} at {value:.4g} V")
    return values


def nodesets(values):
    """Initial guesses for every node of a state, leaving out the sources and the devices' own internal nodes."""
    return {name: value for name, value in values.items()
            if "#" not in name and "(" not in name and name not in SOURCES}


def last_point(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:")
        names = [text[start + 1 + index].split()[1] for index in range(count)]
        rows = text[text.index("Values:") + 1:]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ngspice ASCII raw file") from None
    numbers = [line.split()[-1] for line in rows if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise SimulationError(f"{path} holds {len(numbers)} values for {count} variables")
    values = {}
    for name, number in zip(names, numbers[-count:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        try:
            values[(match[1] if match else name).lower()] = float(number)
        except ValueError:
            raise SimulationError(f"{path}: {number!r} is not a number") from None
    return values


# runs

@dataclass
class Run:
    output: str
    wall_s: float
    cpu_s: float
    stepping: list


def run(folder, name, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    output = run_deck(folder, name, text)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # ngspice writes its stepping notes to stderr, which run_deck keeps beside stdout in the .out file
    notes = stepping((Path(folder) / (name + ".out")).read_text())
    if notes:
        raise SimulationError(f"{Path(folder) / name} needed {' and '.join(notes)} stepping")
    return Run(output, wall, cpu, notes)


# stages

def power_up(tile, corner, inputs, folder, mode="centroid"):
    """The state at the end of a power-up, with every source rising from zero, as the start of a Newton solve."""
    # at t = 0 every source is zero and every device carries nothing, so the all-zero state is the exact operating
    # point there; ngspice does not find it by Newton, because every conductance sits at gmin, so the run starts
    # from it with uic
    frame = Frame(corner, inputs, mode, extra=[".option method=gear"], ramp_s=POWER_UP_RAMP_S, title="tile power-up")
    commands = ["set filetype=ascii", "save all",
                f"tran {STEP_S / 5:g} {POWER_UP_S:g} {POWER_UP_S - 2 * STEP_S:g} {STEP_S:g} uic",
                "write power_up.raw"]
    result = run(folder, "power_up.sp", deck(tile, frame, commands))
    return physical(last_point(Path(folder) / "power_up.raw"), corner["vdd"], tile.pixels), result


def operating_point(tile, corner, inputs, start, folder, mode="centroid"):
    frame = Frame(corner, inputs, mode, nodesets=nodesets(start), title="tile operating point")
    result = run(folder, "op.sp", deck(tile, frame, ["op", "print all"]))
    return physical(node_values(result.output), corner["vdd"], tile.pixels), result


def reach(tile, corner, inputs, folder, mode="centroid"):
    """A power-up to the inputs, then the operating point by Newton from its end."""
    folder = Path(folder)
    start, climb = power_up(tile, corner, inputs, folder / "power_up", mode)
    state, solve = operating_point(tile, corner, inputs, start, folder / "op", mode)
    return state, {"power_up": climb, "op": solve}


def continuation(tile, corner, inputs, start, folder, pixels, fraction=CONTINUATION_FRACTION,
                 steps=CONTINUATION_STEPS, mode="centroid"):
    """A DC sweep from a state that raises the inputs of some pixels by a fraction, in equal steps."""
    extra = ["vstep step 0 0"] + [f"gstep{pixel} pd{pixel} VSS step 0 {fraction * inputs[pixel]:g}"
                                  for pixel in pixels]
    frame = Frame(corner, inputs, mode, nodesets=nodesets(start), extra=extra, title="tile continuation")
    commands = ["set filetype=ascii", f"dc vstep 0 1 {1 / steps:g}", "write sweep.raw"]
    result = run(folder, "sweep.sp", deck(tile, frame, commands))
    return physical(last_point(Path(folder) / "sweep.raw"), corner["vdd"], tile.pixels), result


def transient(tile, corner, inputs, start, folder, stop, extra=(), mode="centroid"):
    """Outputs and supply currents of a transient whose initial state is the operating point found from start."""
    frame = Frame(corner, inputs, mode, nodesets=nodesets(start), extra=[".option method=gear", *extra],
                  title="tile transient")
    vectors = [f"v(out{pixel})" for pixel in range(tile.pixels)] + ["i(vdd)", "i(vddd)", "i(vbias)"]
    commands = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
                f"tran {STEP_S / 5:g} {stop:g} 0 {STEP_S:g}", "wrdata outputs.txt " + " ".join(vectors)]
    result = run(folder, "transient.sp", deck(tile, frame, commands))
    rows = read_columns(Path(folder) / "outputs.txt", 1 + len(vectors))
    times = [row[0] for row in rows]
    waves = {pixel: [row[1 + pixel] for row in rows] for pixel in range(tile.pixels)}
    vdd = corner["vdd"]
    beyond = [value for wave in waves.values() for value in wave
              if not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V]
    if beyond:
        raise SimulationError(f"{folder}: an output reaches {max(beyond, key=abs):.4g} V, beyond the rails")
    supply = [-(row[-3] + row[-2]) for row in rows]
    reference = [-row[-1] for row in rows]
    return times, waves, supply, reference, result


def row4_transient(tile, corner, state, folder, stop=TRANSIENT_S, first=FIRST, move=MOVE_PX):
    inputs = spot(tile.pixels, first)
    return transient(tile, corner, inputs, state, folder, stop, move_sources(tile.pixels, first, first + move))


# timings

def timings(corner, folder=BUILD):
    tile = read_tile()
    inputs = spot(tile.pixels, FIRST)
    folder = Path(folder)
    state, runs = reach(tile, corner, inputs, folder / "reach")
    _, sweep = continuation(tile, corner, inputs, state, folder / "continuation", range(FIRST, FIRST + GROUPS))
    *_, move = row4_transient(tile, corner, state, folder / "transient")
    step = (sweep.wall_s - runs["op"].wall_s) / CONTINUATION_STEPS
    step_cpu = (sweep.cpu_s - runs["op"].cpu_s) / CONTINUATION_STEPS
    return [("power_up", f"power-up to the spot on pixels {FIRST} to {FIRST + GROUPS - 1}, "
             f"{POWER_UP_S * 1e6:g} us", runs["power_up"].wall_s, runs["power_up"].cpu_s),
            ("op", "operating point by Newton from the power-up's end", runs["op"].wall_s, runs["op"].cpu_s),
            ("from_scratch", "power-up and operating point", runs["power_up"].wall_s + runs["op"].wall_s,
             runs["power_up"].cpu_s + runs["op"].cpu_s),
            ("continuation_step", f"one step of a DC sweep of the spot by {CONTINUATION_FRACTION:.0%} in "
             f"{CONTINUATION_STEPS} steps, less its first point", step, step_cpu),
            ("transient", f"the row 4 move, {TRANSIENT_S * 1e6:g} us", move.wall_s, move.cpu_s)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run times of the tile bench's operating point, continuation "
                                                 "and transient")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", type=Path, default=CSV)
    args = parser.parse_args(argv)
    rows = timings(corners()[args.corner])
    lines = [f"{BANNER} at {args.corner}", "run,what,wall_s,cpu_s"]
    for name, what, wall, cpu in rows:
        print(f"{name:18} {wall:8.1f} s wall {cpu:8.1f} s cpu  {what}")
        lines.append(f"{name},\"{what}\",{wall:.1f},{cpu:.1f}")
    args.csv.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
