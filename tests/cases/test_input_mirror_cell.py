import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import mirror, mirror_study  # noqa: E402

CELL = ROOT / "cells" / "input_mirror.spice"

# kit values for cap_mim_m3_1 at the typical corner
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15


def devices(lines, skip):
    found = []
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0].upper() in skip:
            continue
        values = dict(token.split("=") for token in line.split() if "=" in token)
        found.append((tuple(tokens[1:]), float(values["w"]), float(values["l"])))
    return sorted(found)


def chosen():
    return next(candidate for candidate in mirror_study.CANDIDATES if candidate.name == mirror_study.CHOSEN)


def test_cell_is_the_chosen_candidate():
    _, cell = mirror.read_subckt(CELL.read_text())
    _, study = mirror.read_subckt(mirror.subckt(chosen()))
    assert devices(cell, {"XCX"}) == devices(study, {"CX"})


def test_capacitor_matches_the_study_by_hand():
    _, cell = mirror.read_subckt(CELL.read_text())
    line = next(line for line in cell if line.upper().startswith("XCX"))
    values = dict(token.split("=") for token in line.split() if "=" in token)
    width, length = float(values["w"]), float(values["l"])
    capacitance = MIM_FF_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)
    assert capacitance == pytest.approx(chosen().cap_ff, rel=0.02)


def test_capacitor_returns_to_vdd():
    _, cell = mirror.read_subckt(CELL.read_text())
    line = next(line for line in cell if line.upper().startswith("XCX"))
    assert line.split()[1:3] == ["x", "VDD"]


def test_chosen_candidate_is_in_the_table():
    assert sum(candidate.name == mirror_study.CHOSEN for candidate in mirror_study.CANDIDATES) == 1
