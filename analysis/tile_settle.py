#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

from analysis import tile_bench
from analysis.kit import corners
from analysis.tile_bench import FIRST, GROUPS, LONG_TRANSIENT_S, MOVE_AT_S, MOVE_PX, TRANSIENT_S

BUILD = tile_bench.BUILD / "settle"
CSV = tile_bench.ROOT / "analysis" / "tile_settle.csv"
BANNER = "# written by analysis/tile_settle.py"

SETTLE_MAX_US = 100.0
WINNER_MIN_V = 1.2
LOSER_MAX_V = 0.3


def settle(times, waves, winners, start, high=WINNER_MIN_V, low=LOSER_MAX_V):
    """Last time after start at which an output is outside its final band, the lowest winner and the highest loser
    at the end; the time is None when the run ends outside a band."""
    if not waves or not set(winners) <= set(waves):
        raise ValueError("every winner needs an output waveform")
    if not times or times[0] > start or times[-1] <= start:
        raise ValueError("the waveforms do not cover the move")
    if any(len(wave) != len(times) for wave in waves.values()):
        raise ValueError("the waveforms and the time points differ in length")
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("the time points go backwards")
    if not all(math.isfinite(value) for wave in waves.values() for value in wave):
        raise ValueError("an output is not finite")
    outside = start
    for index, time in enumerate(times):
        if time < start:
            continue
        if any((wave[index] < high) if pixel in winners else (wave[index] > low) for pixel, wave in waves.items()):
            outside = time
    winner_v = min(waves[pixel][-1] for pixel in winners)
    losers = [wave[-1] for pixel, wave in waves.items() if pixel not in winners]
    loser_v = max(losers) if losers else None
    inside = winner_v >= high and (loser_v is None or loser_v <= low)
    return (outside - start if inside else None), winner_v, loser_v


def at_time(times, wave, moment):
    """The sample at or just before a moment."""
    index = max(index for index, time in enumerate(times) if time <= moment)
    return wave[index]


def row4(corner, folder=BUILD):
    tile = tile_bench.read_tile()
    folder = Path(folder)
    state, runs = tile_bench.reach(tile, corner, tile_bench.spot(tile.pixels, FIRST), folder / "reach")
    winners = set(range(FIRST + MOVE_PX, FIRST + MOVE_PX + GROUPS))
    for stop in (TRANSIENT_S, LONG_TRANSIENT_S):
        times, waves, supply, reference, move = tile_bench.row4_transient(tile, corner, state,
                                                                          folder / f"move_{stop * 1e6:.0f}us", stop)
        runs[f"move_{stop * 1e6:.0f}us"] = move
        settled, winner_v, loser_v = settle(times, waves, winners, MOVE_AT_S)
        if settled is not None:
            break
    spot = range(FIRST, FIRST + GROUPS)
    return {"corner": corner["name"], "stop_us": stop * 1e6, "settle_us": None if settled is None else settled * 1e6,
            "winner_v": winner_v, "loser_v": loser_v,
            "start_winner_v": min(state[f"out{pixel}"] for pixel in spot),
            "start_loser_v": max(state[f"out{pixel}"] for pixel in range(tile.pixels) if pixel not in spot),
            "supply_before_ua": at_time(times, supply, MOVE_AT_S) * 1e6, "supply_after_ua": supply[-1] * 1e6,
            "reference_ua": reference[-1] * 1e6,
            "stepping": sorted({note for run in runs.values() for note in run.stepping}),
            "wall_s": {name: run.wall_s for name, run in runs.items()}}


def misses(row):
    found = []
    if row["start_winner_v"] < WINNER_MIN_V or row["start_loser_v"] > LOSER_MAX_V:
        found.append(f"the operating point before the move is not the spot's (lowest winner "
                     f"{row['start_winner_v']:.3f} V, highest loser {row['start_loser_v']:.3f} V)")
    if row["settle_us"] is None:
        found.append(f"unsettled at {row['stop_us']:g} us")
    elif round(row["settle_us"], 6) > SETTLE_MAX_US:
        found.append(f"settles in {row['settle_us']:.1f} us, {row['settle_us'] - SETTLE_MAX_US:.1f} us over")
    if row["winner_v"] < WINNER_MIN_V:
        found.append(f"lowest winner {row['winner_v']:.3f} V, {WINNER_MIN_V - row['winner_v']:.3f} V short")
    if row["loser_v"] > LOSER_MAX_V:
        found.append(f"highest loser {row['loser_v']:.3f} V, {row['loser_v'] - LOSER_MAX_V:.3f} V over")
    if row["stepping"]:
        found.append(f"needed {' and '.join(row['stepping'])} stepping")
    return found


COLUMNS = ("corner", "stop_us", "settle_us", "winner_v", "loser_v", "start_winner_v", "start_loser_v",
           "supply_before_ua", "supply_after_ua", "reference_ua", "stepping")


def csv_line(row):
    settle_us = "unsettled" if row["settle_us"] is None else f"{row['settle_us']:.1f}"
    return ",".join([row["corner"], f"{row['stop_us']:g}", settle_us, f"{row['winner_v']:.4f}",
                     f"{row['loser_v']:.4f}", f"{row['start_winner_v']:.4f}", f"{row['start_loser_v']:.4f}",
                     f"{row['supply_before_ua']:.3f}", f"{row['supply_after_ua']:.3f}", f"{row['reference_ua']:.3f}",
                     " ".join(row["stepping"]) or "none"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Row 4 on the extracted tile: the spot moved by 7 pixels")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", type=Path, default=CSV)
    args = parser.parse_args(argv)
    row = row4(corners()[args.corner])
    for name in COLUMNS:
        print(f"{name} = {row[name]}")
    for name, wall in row["wall_s"].items():
        print(f"{name}_wall_s = {wall:.1f}")
    args.csv.write_text("\n".join([f"{BANNER} at {args.corner}", ",".join(COLUMNS), csv_line(row)]) + "\n")
    found = misses(row)
    if found:
        sys.exit("tile_settle: row 4 missed: " + "; ".join(found))


if __name__ == "__main__":
    main()
