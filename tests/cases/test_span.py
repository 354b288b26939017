import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, tracks  # noqa: E402

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def read_spans():
    """The tiler's spans as {k: [(largest n, switches), ...]}, read through tclsh."""
    script = (f"source {ROOT / 'layout' / 'tile_dict.tcl'}\n"
              "dict for {k pairs} $tile_dict::spans {puts [concat $k $pairs]}\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"tclsh could not read the spans: {done.stderr.strip()}")
    spans = {}
    for line in done.stdout.splitlines():
        k, *pairs = [int(word) for word in line.split()]
        if not pairs or len(pairs) % 2:
            raise RuntimeError(f"cannot read the span {line!r}")
        spans[k] = list(zip(pairs[::2], pairs[1::2]))
    return spans


SPANS = read_spans()

# the largest tile of each switch count: the drop rises with n while the switches stay the same
ENDS = [(most, k, count) for k, pairs in SPANS.items() for most, count in pairs]


@cache
def built(folder):
    """Every end tile, built three at a time into one folder."""
    folder = Path(folder)

    def build(end):
        n, k, count = end
        name = f"n{n}_k{k}"
        config = folder / f"{name}.tcl"
        config.write_text(f"n {n} k {k} pitch 17.0 sink_current 1.5e-6\n")
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout/tile.tcl")],
                              env={**os.environ, "TILE_CONFIG": str(config), "TILE_BUILD": str(folder / "build")},
                              capture_output=True, text=True)
        return end, done.returncode, done.stderr[-400:], folder / "build" / "tile" / name / f"{name}.mag"

    with ThreadPoolExecutor(max_workers=3) as pool:
        return {end: result for end, *result in pool.map(build, ENDS)}


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    return built(tmp_path_factory.mktemp("span"))


def test_spans_start_at_two_groups_and_grow():
    assert min(SPANS) == 2
    for k, pairs in SPANS.items():
        assert pairs[0][0] >= k
        assert all(low[0] < high[0] and low[1] < high[1] for low, high in zip(pairs, pairs[1:])), (k, pairs)


def test_the_default_tile_needs_one_switch():
    assert [count for most, count in SPANS[5] if most >= 20][0] == 1


@pytest.mark.parametrize("end", ENDS, ids=[f"n{n}_k{k}_x{count}" for n, k, count in ENDS])
def test_span_end_holds_the_budget_at_every_corner(tiles, end):
    status, errors, path = tiles[end]
    assert status == 0, errors
    n, k, count = end
    assert tracks.read_config(path) == {"n": n, "k": k, "sink_current": 1.5e-6}
    assert tracks.switches_per_branch(tracks.read_layout(path, n, k)) == count
    table = kit.corners()
    for row in tracks.tile_rows(path, table, list(table), tracks.read_switches(tracks.SWITCHES, list(table))):
        assert row["maximum_within"] and row["centroid_within"], tracks.problems(row)
