import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, mirror, mirror_study, noise  # noqa: E402

CORNERS = kit.corners()
CELL = mirror.SCHEMATIC.read_text()


def chosen():
    return next(candidate for candidate in mirror_study.CANDIDATES if candidate.name == mirror_study.CHOSEN)


def models(lines):
    return [line for line in lines if line.lower().startswith((".lib", ".include", ".param", ".temp"))]


def mirror_decks(corner):
    definitions = [mirror.broken_loop(CELL)]
    yield "loop", mirror.loop_deck(corner, definitions, [("0", "input_mirror", 1e-9)])
    yield "step", mirror.step_deck(corner, [CELL], "0", "input_mirror", 1e-9)[0]
    yield "bench", mirror.bench_deck(corner, [CELL], [("0", "input_mirror")], {"0": "g"}, [1e-9])[0]
    yield "sink", mirror_study.sink_deck(corner, mirror_study.SINKS[:1], (1e-9,))
    yield "noise", noise.mirror_deck(corner, CELL)
    yield "stack", noise.device_deck(corner)


# the mirror's own header

@pytest.mark.parametrize("name", list(CORNERS))
def test_mirror_header_is_the_kit_header(name):
    corner = CORNERS[name]
    expected = kit.header(corner, "input mirror bench")
    lines = mirror.header(corner, "input mirror bench")
    assert lines[:len(expected)] == expected
    assert models(lines[len(expected):]) == []


def test_mirror_header_at_ss_hot_loads_high_resistance_and_capacitance():
    corner = CORNERS["ss_hot"]
    assert (corner["process"], corner["temp"], corner["res"], corner["cap"]) == ("ss", 125, "high", "high")
    base = kit.combined()
    lines = mirror.header(corner, "input mirror bench")
    assert models(lines) == kit.model_lines(corner) + [".temp 125"]
    for name in ("continuous/parameters_res_high.spice", "continuous/parameters_cap_high.spice",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"):
        assert f".include {base}/{name}" in lines
    assert not [line for line in lines if "typical" in line or "_nom." in line]


@pytest.mark.parametrize("first, second", [("ff_hot", "ss_hot"), ("ss_cold", "ff_cold")])
def test_mirror_headers_of_two_corners_differ_in_their_rescap_files(first, second):
    one = set(mirror.header(CORNERS[first], "bench"))
    other = set(mirror.header(CORNERS[second], "bench"))
    assert {line.rsplit("/", 1)[-1] for line in one - other if "rescap" in line} == \
        {f"res_{CORNERS[first]['res']}__cap_{CORNERS[first]['cap']}{tail}.spice" for tail in ("", "__lin")}


# every deck of the mirror studies

@pytest.mark.parametrize("name", list(CORNERS))
def test_every_mirror_study_deck_loads_the_kit_at_its_corner(name):
    corner = CORNERS[name]
    expected = kit.header(corner, "title")[1:]
    for deck, text in mirror_decks(corner):
        lines = text.splitlines()
        assert lines[0] == lines[0].strip() and lines[0].startswith("* ") and lines[0].endswith(f" at {name}"), deck
        assert models(lines) == models(expected), deck


def test_study_mismatch_deck_loads_the_library_mismatch_section():
    lines = mirror_study.mismatch_deck(7, [chosen()]).splitlines()
    expected = kit.model_lines({"name": "tt_mm", "process": "tt_mm"})
    assert models(lines) == expected + [".temp 27"]
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=7" in lines

