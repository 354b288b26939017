#!/usr/bin/env python3
import argparse
import dataclasses
import math
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import hand, kit, mirror
from analysis.hand import pixel_yield
from analysis.kit import corners

ROOT = kit.ROOT
STUDY_CSV = ROOT / "analysis" / "mirror_sizing.csv"
BUILD = mirror.BUILD / "study"

SEEDS = tuple(range(1, 41))
MATCH_A = mirror.MATCH_A
HEADROOM_A = (0.1e-9, 12e-9)
LOOP_WORST_A = 100e-9
LOOP_CORNERS = ("tt", "ss_cold", "ff_hot")

P = "plain"
F = "follower"
NATIVE = ("nfet_03v3_nvt", 1.0, 0.5)
LVT_WIDE = ("nfet_01v8_lvt", 4.0, 0.5)
CANDIDATES = (
    mirror.Candidate("p10x10", P, 10, 10),
    mirror.Candidate("p4x18", P, 4, 18),
    mirror.Candidate("p2s1x20", P, 1, 20, 2),
    mirror.Candidate("p4s042x10", P, 0.42, 10, 4),
    mirror.Candidate("p6s042x10", P, 0.42, 10, 6),
    mirror.Candidate("f4x18c250n", F, 4, 18, 1, 250, NATIVE),
    mirror.Candidate("f2x18c150n", F, 2, 18, 1, 150, NATIVE),
    mirror.Candidate("f4x18c250", F, 4, 18, 1, 250, LVT_WIDE),
    mirror.Candidate("f4s042x10c60", F, 0.42, 10, 4, 60, LVT_WIDE),
    mirror.Candidate("f6s042x10c0", F, 0.42, 10, 6, 0, LVT_WIDE),
    mirror.Candidate("f6s042x10c60", F, 0.42, 10, 6, 60, LVT_WIDE),
    mirror.Candidate("f6s042x10c80", F, 0.42, 10, 6, 80, LVT_WIDE),
    mirror.Candidate("f6s042x10c100", F, 0.42, 10, 6, 100, LVT_WIDE),
)

CHOSEN = "f6s042x10c80"

# follower sinks of the chosen mirror, each with the vbn diode it runs from; the first is the sink with which
# the loop and the supply were first measured, on the 2/1 diode that bias_reference had before
SINKS = (
    ((0.42, 3.0), (2.0, 1.0)),
    ((0.42, 3.0), mirror.REFERENCE_DIODE),
    ((0.84, 2.5), mirror.REFERENCE_DIODE),
    ((1.0, 3.0), mirror.REFERENCE_DIODE),
    ((1.26, 4.0), mirror.REFERENCE_DIODE),
    ((1.26, 4.5), mirror.REFERENCE_DIODE),
    ((1.5, 5.0), mirror.REFERENCE_DIODE),
)
SINK_CURRENTS = (0.1e-9, 10e-9, 100e-9)


def mismatch_deck(seed, candidates, current=MATCH_A):
    corner = {"name": f"tt_mm seed {seed}", "process": "tt_mm", "temp": 27, "vdd": 1.8}
    lines = mirror.header(corner, "input mirror matching")
    lines.append(f".option seed={seed}")
    lines += [mirror.subckt(candidate, f"mirror_{candidate.name}").strip() for candidate in candidates]
    for index, candidate in enumerate(candidates):
        lines += mirror.instance(str(index), f"mirror_{candidate.name}", 1.8, current)
    lines += [".control", "op"]
    lines += [mirror.echo(f"ratio{index}", f"i(vout{index})") for index in range(len(candidates))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratios(seed, candidates):
    folder = BUILD / "mismatch" / f"seed{seed:02d}"
    output = kit.run_deck(folder, "match.sp", mismatch_deck(seed, candidates))
    values = kit.figures(output, [f"ratio{index}" for index in range(len(candidates))])
    return [values[f"ratio{index}"] / MATCH_A for index in range(len(candidates))]


def gate_node(candidate):
    return "x" if candidate.form == P else "g"


def corner_run(corner, candidates, folder):
    definitions = [mirror.subckt(candidate, f"mirror_{candidate.name}") for candidate in candidates]
    entries = [(str(index), f"mirror_{candidate.name}") for index, candidate in enumerate(candidates)]
    gates = {str(index): gate_node(candidate) for index, candidate in enumerate(candidates)}
    deck, up, down = mirror.bench_deck(corner, definitions, entries, gates, HEADROOM_A)
    output = kit.run_deck(folder, "bench.sp", deck)
    names = [f"{kind}_{tag}_{index}" for tag, _ in entries for kind in ("x_v", "pd_v", "supply_a")
             for index in range(len(HEADROOM_A))]
    names += [f"out_a_{tag}_{index}" for tag, _ in entries for index in range(len(HEADROOM_A))]
    names += [f"winner_out_a_{tag}" for tag, _ in entries]
    names += [f"gate_{side}_v_{tag}" for tag, _ in entries for side in ("low", "high")]
    values = kit.figures(output, names)
    results = []
    for tag, _ in entries:
        swing = values[f"gate_low_v_{tag}"] - values[f"gate_high_v_{tag}"]
        if swing <= 0:
            raise kit.SimulationError(f"{folder}: gate {tag} does not fall as the current rises")
        try:
            result = mirror.settle_figures(folder, tag, up, down)
        except ValueError:
            # an oscillating candidate is a row of the table, not a failed study
            result = {"rise_s": math.inf, "fall_s": math.inf}
        result["gm_id"] = math.log(1.01 / 0.99) / swing
        result["cascode_vds_v"] = min(values[f"x_v_{tag}_{index}"] - values[f"pd_v_{tag}_{index}"]
                                      for index in range(len(HEADROOM_A)))
        result["m1_vsd_v"] = min(corner["vdd"] - values[f"x_v_{tag}_{index}"] for index in range(len(HEADROOM_A)))
        last = len(HEADROOM_A) - 1
        result["supply_a"] = -values[f"supply_a_{tag}_{last}"]
        result["winner_drop"] = 1 - values[f"winner_out_a_{tag}"] / values[f"out_a_{tag}_{last}"]
        results.append(result)
    return results


def loop_run(corner, candidates, folder):
    definitions = [mirror.broken_loop(mirror.subckt(candidate, f"mirror_{candidate.name}"),
                                      f"mirror_{candidate.name}") for candidate in candidates]
    entries = [(str(index), f"mirror_{candidate.name}", LOOP_WORST_A) for index, candidate in enumerate(candidates)]
    output = kit.run_deck(folder, "loop.sp", mirror.loop_deck(corner, definitions, entries))
    return [mirror.loop_figures(output, folder, tag) for tag, _, _ in entries]


def study(candidates=CANDIDATES, jobs=4):
    shutil.rmtree(BUILD, ignore_errors=True)
    table = corners()
    pelgrom = hand.read_pelgrom()
    avt_p = pelgrom["pfet_01v8"]["avt_mv_um"]
    avt_n, gm_id_n = hand.ms_coefficients(pelgrom)
    sigma_ms = hand.sigma_ms(avt_n, gm_id_n, hand.read_ms_size().area)
    margin = hand.matching_margin(gm_id_n)
    followers = [candidate for candidate in candidates if candidate.form == F]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        benches = {name: pool.submit(corner_run, corner, candidates, BUILD / name) for name, corner in table.items()}
        loops = {name: pool.submit(loop_run, table[name], followers, BUILD / name / "loop")
                 for name in LOOP_CORNERS if followers}
        draws = list(pool.map(lambda seed: ratios(seed, candidates), SEEDS))
        benches = {name: future.result() for name, future in benches.items()}
        loops = {name: future.result() for name, future in loops.items()}

    rows = []
    for index, candidate in enumerate(candidates):
        samples = [draw[index] for draw in draws]
        sigma_mc = statistics.stdev(samples) / statistics.fmean(samples)
        runs = {name: results[index] for name, results in benches.items()}
        gm = runs["tt"]["gm_id"]
        sigma_hand = gm * avt_p * 1e-3 / math.sqrt(candidate.area)
        pixel, sample, run_pass = pixel_yield(sigma_hand, sigma_ms, margin)
        pixel_mc, sample_mc, run_mc = pixel_yield(sigma_mc, sigma_ms, margin)
        margins = [results[followers.index(candidate)]["phase_margin_deg"] for results in loops.values()] \
            if candidate.form == F else []
        rows.append({
            "candidate": candidate.name, "form": candidate.form, "shape": candidate.label(),
            "area_um2": candidate.area, "gm_id": gm,
            "sigma_pair_hand_pct": 100 * sigma_hand, "sigma_pair_mc_pct": 100 * sigma_mc,
            "sigma_pixel_pct": 100 * max(pixel, pixel_mc),
            "sample_pass": min(sample, sample_mc), "run_pass": min(run_pass, run_mc),
            "rise_tt_us": 1e6 * runs["tt"]["rise_s"],
            "fall_tt_us": 1e6 * runs["tt"]["fall_s"],
            "rise_us": 1e6 * max(run["rise_s"] for run in runs.values()),
            "fall_us": 1e6 * max(run["fall_s"] for run in runs.values()),
            "cascode_vds_min_v": min(run["cascode_vds_v"] for run in runs.values()),
            "m1_vsd_min_v": min(run["m1_vsd_v"] for run in runs.values()),
            "winner_drop_pct": 100 * max(run["winner_drop"] for run in runs.values()),
            "supply_ua": 1e6 * runs["tt"]["supply_a"],
            "phase_margin_deg": min(margins) if margins else None,
            "chosen": "yes" if candidate.name == CHOSEN else "no",
        })
    return rows, {"sigma_ms_pct": 100 * sigma_ms, "margin_pct": 100 * margin}


# follower sink

def sink_deck(corner, sinks=SINKS, currents=SINK_CURRENTS):
    chosen = next(candidate for candidate in CANDIDATES if candidate.name == CHOSEN)
    lines = mirror.header(corner, "follower sink bias")
    tags = []
    for index, (bias, diode) in enumerate(sinks):
        name = f"mirror_sink{index}"
        lines.append(mirror.subckt(dataclasses.replace(chosen, bias=bias), name).strip())
        for point, current in enumerate(currents):
            tags.append(f"{index}_{point}")
            lines += mirror.instance(tags[-1], name, corner["vdd"], current, diode=diode)
    lines += [".control", "op"]
    lines += [mirror.echo(f"{kind}_{tag}", f"i({source}{tag})") for tag in tags
              for kind, source in (("supply_a", "vcell"), ("out_a", "vout"))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sink_run(corner, folder, sinks=SINKS, currents=SINK_CURRENTS):
    """Follower bias in A of every sink at every current, taken as the supply less the input and output currents."""
    output = kit.run_deck(folder, "sink.sp", sink_deck(corner, sinks, currents))
    names = [f"{kind}_{index}_{point}" for index in range(len(sinks)) for point in range(len(currents))
             for kind in ("supply_a", "out_a")]
    values = kit.figures(output, names)
    # the input stack carries what the output carries, dark current included
    return [[-values[f"supply_a_{index}_{point}"] - 2 * values[f"out_a_{index}_{point}"]
             for point in range(len(currents))] for index in range(len(sinks))]


def sink_study(sinks=SINKS, currents=SINK_CURRENTS, jobs=4):
    table = corners()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(sink_run, corner, BUILD / "sink" / name, sinks, currents)
                for name, corner in table.items()}
        runs = {name: future.result() for name, future in runs.items()}
    middle = currents.index(MATCH_A)
    rows = []
    for index, (bias, diode) in enumerate(sinks):
        every = [value for run in runs.values() for value in run[index]]
        rows.append({"sink": f"{bias[0]:g}/{bias[1]:g}", "diode": f"{diode[0]:g}/{diode[1]:g}",
                     **{name: 1e9 * run[index][middle] for name, run in runs.items()},
                     "least": 1e9 * min(every), "largest": 1e9 * max(every)})
    return rows


def sink_lines(rows):
    names = [key for key in rows[0] if key not in ("sink", "diode")]
    lines = [",".join(["sink", "diode"] + [f"{name}_na" for name in names])]
    lines += [",".join([row["sink"], row["diode"]] + [f"{row[name]:.1f}" for name in names]) for row in rows]
    return lines


COLUMNS = ("candidate", "form", "area_um2", "gm_id", "sigma_pair_hand_pct", "sigma_pair_mc_pct", "sigma_pixel_pct",
           "sample_pass", "run_pass", "rise_tt_us", "fall_tt_us", "rise_us", "fall_us", "cascode_vds_min_v",
           "m1_vsd_min_v", "winner_drop_pct",
           "supply_ua", "phase_margin_deg", "chosen")


def format_value(value):
    if value is None:
        return ""
    if isinstance(value, float):
        if math.isnan(value):
            raise ValueError("the table would hold nan")
        return "unsettled" if math.isinf(value) else f"{value:.4g}"
    return str(value)


def csv_lines(rows):
    return [",".join(COLUMNS)] + [",".join(format_value(row[column]) for column in COLUMNS) for row in rows]


def write_csv(rows, context, path=STUDY_CSV):
    lines = [f"# written by analysis/mirror_study.py; sigma_ms_pct {context['sigma_ms_pct']:.3f}, "
             f"margin_pct {context['margin_pct']:.3f}"] + csv_lines(rows)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing study of the input mirror")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--sinks", action="store_true", help="compare follower sinks instead")
    args = parser.parse_args(argv)
    if args.sinks:
        print("\n".join(sink_lines(sink_study(jobs=args.jobs))))
        return
    chosen = [candidate for candidate in CANDIDATES if not args.only or candidate.name in args.only]
    if not chosen:
        sys.exit("mirror_study: no candidate chosen")
    rows, context = study(chosen, args.jobs)
    print("\n".join(csv_lines(rows)))
    if not args.only:
        write_csv(rows, context)


if __name__ == "__main__":
    main()
