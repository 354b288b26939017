#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from analysis import hand, mirror, wta_loop
from analysis.kit import ROOT, SimulationError, corners
from analysis.mirror import read_columns
from analysis.wta_loop import Bench, Candidate, GROUPS, WINNER, leaf

BUILD = ROOT / "build" / "wta_study"
SIZING_CSV = ROOT / "analysis" / "wta_sizing.csv"
BANNER = "# written by analysis/wta_study.py"

CLAMP = dict(clamp=(0.42, 4.0), clamp_follower=(2.0, 1.0))
# the element as first drawn (M_S 12/8, nothing on a), now a schematic on the drawn cell's wiring like the others;
# it keeps the name of its row in the sizing table
FIRST = Candidate("drawn", ms=(12.0, 8.0))
CANDIDATES = (
    FIRST,
    Candidate("c200", cap=("nfet_01v8", 5.2, 5.2)),
    Candidate("s48c120", ms=(48.0, 2.0), cap=("nfet_01v8", 4.0, 4.0)),
    Candidate("s48c120k", ms=(48.0, 2.0), cap=("nfet_01v8", 4.0, 4.0), **CLAMP),
    Candidate("s24c80k", ms=(24.0, 2.0), cap=("nfet_01v8", 3.3, 3.3), **CLAMP),
    Candidate("s24c90k", ms=(24.0, 2.0), cap=("nfet_01v8", 3.5, 3.5), **CLAMP),
    Candidate("s24c90kp", ms=(24.0, 2.0), cap=("nfet_01v8", 3.5, 3.5), clamp=(0.42, 8.0), clamp_follower=(4.0, 0.5),
              clamp_scope="pixel"),
    Candidate("s24c80kg2", ms=(24.0, 2.0), cap=("nfet_01v8", 3.3, 3.3), gain=2, **CLAMP),
)
CHOSEN = "s24c90kp"

# row 4: the winner of one group moves from pixel 10 to pixel 15 (five adjacent pixels moved by 7)
SETTLE_FROM = WINNER
SETTLE_TO = WINNER + GROUPS
SETTLE_HIGH_A = 1e-9
SETTLE_LOW_A = 0.1e-9
SETTLE_AT_S = 10e-6
SETTLE_WINDOW_S = 400e-6
TRANSIENT_STEP_S = 0.5e-6
SETTLE_MAX_US = 100.0
WINNER_MIN_V = 1.2
LOSER_MAX_V = 0.3

# row 6: the spot crosses from pixel 5 to pixel 10 of the group at 10 pixels per ms
SPOT_PEAK_A = 10e-9
SPOT_FLOOR_A = 0.5e-9
SPOT_SIGMA_PX = 1.5
SPOT_SPEED_PX_S = 1e4
SPOT_START_PX = 5.0
MOTION_FROM = 5
MOTION_TO = 10
MOTION_WINDOW_S = 600e-6

# group-net ceiling and M_F headroom in maximum mode, as make wta_op sets them
CEILING_CORNER = "ss_cold"
CEILING_WINNER_A = 12e-9
CEILING_LOSER_A = 10e-9
SINK_MAX_V = 0.5
MF_MARGIN_MIN_V = 0.15
LEAK_CORNER = "ff_hot"
MIRROR_CURRENTS = (0.1e-9, 1e-9, 10e-9, 100e-9)
MIRROR_STACK = (6, 0.42, 10.0)


# benches

def settle_bench(candidate):
    inputs = {pixel: SETTLE_LOW_A for pixel in range(wta_loop.PIXELS)}
    inputs[SETTLE_FROM] = SETTLE_HIGH_A
    step = SETTLE_HIGH_A - SETTLE_LOW_A
    edge = 10e-9
    extra = [f"imove{SETTLE_FROM} 0 pd{SETTLE_FROM} pwl(0 0 {SETTLE_AT_S:g} 0 {SETTLE_AT_S + edge:g} {step:g})",
             f"imove{SETTLE_TO} pd{SETTLE_TO} 0 pwl(0 0 {SETTLE_AT_S:g} 0 {SETTLE_AT_S + edge:g} {step:g})"]
    return Bench(candidate, "centroid", inputs, loads="output", extra=extra)


def motion_bench(candidate):
    bench = Bench(candidate, "centroid", {}, loads="output", winners=(MOTION_FROM,))
    extra = []
    for pixel in bench.pixels():
        position = f"({SPOT_START_PX:g} + {SPOT_SPEED_PX_S:g} * time)"
        extra.append(f"bspot{pixel} pd{pixel} 0 i = {SPOT_FLOOR_A:g} + {SPOT_PEAK_A:g} * "
                     f"exp(-(({pixel} - {position}) ^ 2) / {2 * SPOT_SIGMA_PX ** 2:g})")
    return replace(bench, extra=extra)


# Operating points with twenty or four output loads fail gmin and source stepping, or converge to a state beyond
# the rails, at some corners and for some candidates, with singular matrices on the inner nodes of the load
# resistors, whose body resistance depends on its voltage. Each bench with output loads therefore takes the first
# of these ways that converges to a physical state: nodesets on out, a 1 TOhm shunt on every node (1 pA at 1 V,
# 0.1 % of a 1 nA winner), both or neither. Its transient then starts from the same netlist and options.
STRATEGIES = ((True, True), (True, False), (False, True), (False, False))


def strategy_lines(shunt):
    return [".option rshunt=1e12"] if shunt else []


def operating_strategy(bench, corner, folder):
    """The first way that gives a converged, physical operating point, as (nodesets, shunt) and the output."""
    if bench.loads != "output":
        return (bench.nodesets, False), None
    reasons = []
    for index, (nodesets, shunt) in enumerate(STRATEGIES):
        tried = replace(bench, nodesets=nodesets)
        lines = wta_loop.netlist(tried, corner) + strategy_lines(shunt) + [".control", "op", "print all", ".endc",
                                                                           ".end"]
        try:
            output = wta_loop.run_stepped(Path(folder) / f"op{index}", "op.sp", "\n".join(lines) + "\n")
            wta_loop.operating_point(output, tried, corner["vdd"])
        except SimulationError as error:
            reasons.append(str(error))
            continue
        return (nodesets, shunt), output
    raise SimulationError(f"no operating point of {folder} converged: " + " | ".join(reasons))


def transient_deck(bench, corner, stop, title, shunt=False):
    lines = wta_loop.netlist(bench, corner) + strategy_lines(shunt)
    lines[0] = f"* {title} at {corner['name']}"
    outputs = [f"v(out{pixel})" for pixel in bench.pixels()]
    lines += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(outputs), f"tran {TRANSIENT_STEP_S / 5:g} {stop:g} 0 {TRANSIENT_STEP_S:g}",
              "wrdata outputs.txt " + " ".join(outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def outputs(folder, pixels, vdd):
    rows = read_columns(Path(folder) / "outputs.txt", 1 + len(pixels))
    beyond = [value for row in rows for value in row[1:]
              if not -wta_loop.RAIL_MARGIN_V <= value <= vdd + wta_loop.RAIL_MARGIN_V]
    if beyond:
        raise SimulationError(f"{folder}: an output reaches {max(beyond, key=abs):.3g} V, beyond the rails")
    return [row[0] for row in rows], {pixel: [row[1 + index] for row in rows] for index, pixel in enumerate(pixels)}


# figures

def settle_time(times, waves, winner, start, high=WINNER_MIN_V, low=LOSER_MAX_V):
    """Time after start until every output stays in its band, with the lowest winner and highest loser at the end."""
    if not times or times[0] > start or times[-1] <= start:
        raise ValueError("the waveforms do not cover the move")
    if winner not in waves:
        raise ValueError(f"no output of the winner {winner}")
    if any(len(wave) != len(times) for wave in waves.values()):
        raise ValueError("the waveforms and the time points differ in length")
    last = start
    for index, time in enumerate(times):
        if time < start:
            continue
        for pixel, wave in waves.items():
            inside = wave[index] >= high if pixel == winner else wave[index] <= low
            if not inside:
                last = time
    winner_v = waves[winner][-1]
    loser_v = max(wave[-1] for pixel, wave in waves.items() if pixel != winner)
    settled = winner_v >= high and loser_v <= low
    return (last - start if settled else None), winner_v, loser_v


def switch_time(times, waves, new, old, high=WINNER_MIN_V, low=LOSER_MAX_V):
    """First time at which the new winner's output is high and the old one's low."""
    if len(waves[new]) != len(times) or len(waves[old]) != len(times):
        raise ValueError("the waveforms and the time points differ in length")
    for index, time in enumerate(times):
        if waves[new][index] >= high and waves[old][index] <= low:
            return time
    return None


def settle_point(candidate, corner, folder):
    bench = settle_bench(candidate)
    (nodesets, shunt), _ = operating_strategy(bench, corner, folder)
    bench = replace(bench, nodesets=nodesets)
    wta_loop.run_stepped(folder, "settle.sp", transient_deck(bench, corner, SETTLE_AT_S + SETTLE_WINDOW_S,
                                                                      "row 4 settling", shunt))
    times, waves = outputs(folder, bench.pixels(), corner["vdd"])
    settle, winner_v, loser_v = settle_time(times, waves, SETTLE_TO, SETTLE_AT_S)
    return {"settle_s": settle, "winner_v": winner_v, "loser_v": loser_v}


def motion_point(candidate, corner, folder):
    bench = motion_bench(candidate)
    (nodesets, shunt), _ = operating_strategy(bench, corner, folder)
    bench = replace(bench, nodesets=nodesets)
    wta_loop.run_stepped(folder, "motion.sp", transient_deck(bench, corner, MOTION_WINDOW_S,
                                                                      "row 6 moving spot", shunt))
    times, waves = outputs(folder, bench.pixels(), corner["vdd"])
    crossing = ((MOTION_FROM + MOTION_TO) / 2 - SPOT_START_PX) / SPOT_SPEED_PX_S
    switched = switch_time(times, waves, MOTION_TO, MOTION_FROM)
    return {"lag_s": None if switched is None else switched - crossing}


def state_point(candidate, corner, mode, inputs, folder, loads="diode"):
    bench = Bench(candidate, mode, inputs, loads=loads)
    _, output = operating_strategy(bench, corner, folder)
    if output is None:
        lines = wta_loop.netlist(bench, corner) + [".control", "op", "print all", ".endc", ".end"]
        output = wta_loop.run_stepped(folder, "op.sp", "\n".join(lines) + "\n")
    return wta_loop.operating_point(output, bench, corner["vdd"])


def ceiling_inputs():
    inputs = {pixel: CEILING_LOSER_A for pixel in range(wta_loop.PIXELS)}
    inputs[WINNER] = CEILING_WINNER_A
    return inputs


def gate_area(candidate):
    """Gate area per pixel of the element, its capacitor and clamp, its clamp follower or a quarter of the group's,
    and the input mirror's extra output stacks."""
    area = candidate.ms[0] * candidate.ms[1] + 2.0 * 0.5
    if candidate.cap:
        area += candidate.cap[1] * candidate.cap[2]
    if candidate.clamp:
        area += candidate.clamp[0] * candidate.clamp[1]
    if candidate.clamp_follower:
        share = 1 if candidate.clamp_scope == "pixel" else 1 / 4
        area += share * (candidate.clamp_follower[0] * candidate.clamp_follower[1] + 0.42 * 4.0)
    count, width, length = MIRROR_STACK
    return area + (candidate.gain - 1) * count * width * length


def matching(candidate, gm_id):
    table = hand.read_pelgrom()
    avt, _ = hand.ms_coefficients(table)
    _, hand_pair, mc_pair = hand.read_mirror()
    # g parallel output stacks leave the input stack's share and divide the output stack's by g
    pair = max(hand_pair, mc_pair) * math.sqrt((1 + 1 / candidate.gain) / 2)
    sigma_ms = hand.sigma_ms(avt, gm_id, candidate.ms[0] * candidate.ms[1])
    sigma, sample, run = hand.pixel_yield(pair, sigma_ms, hand.matching_margin(gm_id))
    return {"sigma_pixel": sigma, "run_pass": run}


def submit(candidate, pool):
    """Every run of one candidate, handed to the pool; study() collects them."""
    table = corners()
    names = list(table)
    folder = BUILD / candidate.name
    jobs = {"loop": {(name, mode, current): pool.submit(wta_loop.loop_point, Bench(candidate, mode, wta_loop.inputs(current)),
                                                         table[name], folder / f"loop_{name}_{mode}_{current:.0e}")
                     for name in names for mode in wta_loop.MODES for current in wta_loop.LOOP_CURRENTS},
            "settle": {name: pool.submit(settle_point, candidate, table[name], folder / f"settle_{name}")
                       for name in names},
            "motion": pool.submit(motion_point, candidate, table["tt"], folder / "motion_tt"),
            "ceiling": pool.submit(state_point, candidate, table[CEILING_CORNER], "maximum", ceiling_inputs(),
                                   folder / "ceiling"),
            "leak": pool.submit(state_point, candidate, table[LEAK_CORNER], "maximum", ceiling_inputs(),
                                folder / "leak", "output"),
            "supply": pool.submit(state_point, candidate, table["tt"], "maximum", ceiling_inputs(), folder / "supply",
                                  "output"),
            "mirror": {name: pool.submit(mirror.loop_corner, table[name], wta_loop.mirror(candidate, leaf("input_mirror")),
                                         MIRROR_CURRENTS, folder / f"mirror_{name}") for name in names}}
    return jobs


def collect(future):
    try:
        return future.result(), None
    except (SimulationError, ValueError) as error:
        return None, str(error)


def study(candidate, jobs):
    """The study's figures of one candidate; a run that fails leaves its figures empty and names itself."""
    errors = []

    def take(key, future):
        value, error = collect(future)
        if error:
            errors.append(f"{key}: {error}")
        return value

    rows = []
    for (name, mode, current), future in jobs["loop"].items():
        value = take(f"loop {name} {mode} {current * 1e9:g} nA", future)
        if value:
            rows.append(dict(corner=name, mode=mode, current=current, **value))
    worst = wta_loop.least(rows) if rows else None
    matched = [row for row in rows if row["corner"] == "tt" and row["mode"] == "centroid"
               and math.isclose(row["current"], 10e-9)]
    gm_id = matched[0]["ms_gm"] / matched[0]["ms_id"] if matched else None
    settle = {name: take(f"settle {name}", future) for name, future in jobs["settle"].items()}
    settled = {name: point for name, point in settle.items() if point}
    slowest = max(settled, key=lambda name: math.inf if settled[name]["settle_s"] is None else settled[name]["settle_s"],
                  default=None)
    ceiling, leak, supply, motion = (take(key, jobs[key]) for key in ("ceiling", "leak", "supply", "motion"))
    mirror_points = [take(f"mirror {name}", future) for name, future in jobs["mirror"].items()]
    mirror_points = [point for corner in mirror_points if corner for point in corner]
    leaks = [point["loser_out_v"] if key == "leak" else point["loser_v"]
             for key, point in (("leak", leak), ("settle", settle[LEAK_CORNER])) if point]
    result = {
        "candidate": candidate.name, "label": candidate.label(), "rows": rows, "errors": errors,
        "element_pm_deg": worst["phase_margin_deg"] if worst else None,
        "element_pm_at": f"{worst['corner']} {worst['mode']} {worst['current'] * 1e9:g} nA" if worst else "--",
        "mirror_pm_deg": min((point["phase_margin_deg"] for point in mirror_points), default=None),
        "sink_ss_cold_v": ceiling["sink_v"] if ceiling else None,
        "mf_margin_v": ceiling["winner_d_v"] - ceiling["sink_v"] if ceiling else None,
        "settle_tt_s": settle["tt"]["settle_s"] if settle["tt"] else None,
        "settle_slowest_s": settled[slowest]["settle_s"] if slowest else None,
        "slowest": slowest or "--",
        "winner_v": min((point["winner_v"] for point in settled.values()), default=None),
        "loser_v": max((point["loser_v"] for point in settled.values()), default=None),
        "lag_s": motion["lag_s"] if motion else None,
        "loser_out_ff_hot_v": max(leaks, default=None),
        "supply_ua": 1e6 * supply["supply_a"] if supply else None,
        "gate_area_um2": gate_area(candidate),
        "gm_id": gm_id,
        "sigma_pixel": None, "run_pass": None,
    }
    if gm_id:
        result.update(matching(candidate, gm_id))
    return result


def failures(row):
    """The criteria of the study that a candidate misses; a figure that a failed run left empty is not judged, and
    the failed runs are named instead."""

    def above(key, limit):
        return row[key] is not None and row[key] > limit

    def below(key, limit):
        return row[key] is not None and row[key] < limit

    found = []
    if row.get("errors"):
        found.append(f"{len(row['errors'])} runs failed")
    if below("element_pm_deg", wta_loop.PHASE_MARGIN_MIN_DEG):
        found.append("element margin")
    if below("mirror_pm_deg", mirror.PHASE_MARGIN_MIN_DEG):
        found.append("mirror margin")
    if above("sink_ss_cold_v", SINK_MAX_V):
        found.append("group net")
    if below("mf_margin_v", MF_MARGIN_MIN_V):
        found.append("M_F headroom")
    # in microseconds, rounded, so that a settling of exactly 100 us is not lost to the binary 1e-6
    if any(row[key] is None or round(row[key] * 1e6, 6) > SETTLE_MAX_US for key in ("settle_tt_s", "settle_slowest_s")):
        found.append("row 4 settling")
    if below("winner_v", WINNER_MIN_V) or above("loser_v", LOSER_MAX_V) or above("loser_out_ff_hot_v", LOSER_MAX_V):
        found.append("output levels")
    if below("run_pass", 0.99):
        found.append("row 3 matching")
    return found


def microseconds(value):
    return "unsettled" if value is None else f"{1e6 * value:.1f}"


COLUMNS = ("candidate", "description", "element_pm_deg", "element_pm_at", "mirror_pm_deg", "sink_ss_cold_v",
           "mf_margin_v", "settle_tt_us", "settle_slowest_us", "slowest_corner", "winner_v", "loser_v", "lag_us",
           "loser_out_ff_hot_v", "sigma_pixel_pct", "run_pass", "supply_ua", "gate_area_um2", "fails", "chosen")


def csv_line(row):
    number = wta_loop.number
    values = (row["candidate"], f"\"{row['label']}\"", number(row["element_pm_deg"], ".1f"), row["element_pm_at"],
              number(row["mirror_pm_deg"], ".1f"), number(row["sink_ss_cold_v"], ".3f"),
              number(row["mf_margin_v"], ".3f"), microseconds(row["settle_tt_s"]),
              microseconds(row["settle_slowest_s"]), row["slowest"], number(row["winner_v"], ".3f"),
              number(row["loser_v"], ".3f"), microseconds(row["lag_s"]), number(row["loser_out_ff_hot_v"], ".3f"),
              number(row["sigma_pixel"] and 100 * row["sigma_pixel"], ".2f"), number(row["run_pass"], ".4f"),
              number(row["supply_ua"], ".2f"), f"{row['gate_area_um2']:.0f}", "\"" + "; ".join(failures(row)) + "\"",
              "yes" if row["candidate"] == CHOSEN else "no")
    return ",".join(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing study of the WTA element and the input mirror")
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--csv", type=Path)
    parser.add_argument("--loops", type=Path, help="folder for each candidate's loop table")
    args = parser.parse_args(argv)
    chosen = [candidate for candidate in CANDIDATES if not args.only or candidate.name in args.only]
    if not chosen:
        sys.exit("wta_study: no candidate chosen")
    rows = []
    print(",".join(COLUMNS), flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        submitted = [(candidate, submit(candidate, pool)) for candidate in chosen]
        for candidate, jobs in submitted:
            rows.append(study(candidate, jobs))
            print(csv_line(rows[-1]), flush=True)
            for error in rows[-1]["errors"]:
                print(f"  {candidate.name}: {error}", flush=True)
    for row in rows:
        candidate = next(candidate for candidate in chosen if candidate.name == row["candidate"])
        if args.loops:
            wta_loop.write_csv(row["rows"], args.loops / f"study_{candidate.name}.csv", candidate)
    lines = [BANNER, ",".join(COLUMNS)] + [csv_line(row) for row in rows]
    if args.csv:
        args.csv.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
