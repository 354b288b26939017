import math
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


def test_benches_make_vbn_from_one_diode():
    # the sink is sized against this diode, so a bench with another one would move the follower bias
    width, length = mirror.REFERENCE_DIODE
    expected = f"sky130_fd_pr__nfet_01v8 w={width:g} l={length:g}"
    generated = [line for line in mirror.instance("0", "input_mirror", 1.8, 1e-9) if line.startswith("xdiode")]
    assert len(generated) == 1 and generated[0].endswith(expected)
    for bench in ("noise.sp", "psrr.sp"):
        lines = [line for line in (ROOT / "benches" / bench).read_text().splitlines() if line.startswith("xdiode")]
        assert lines == [f"xdiode vbn vbn 0 0 {expected}"], bench


def test_sink_keeps_the_follower_bias(monkeypatch, tmp_path):
    # the loop and the supply were first measured with the first sink of the study, so the drawn one must
    # stay within its follower bias at every corner and current
    monkeypatch.setattr(mirror_study, "BUILD", tmp_path)
    measured = mirror_study.SINKS[0]
    reference, drawn = mirror_study.sink_study((measured, (chosen().bias, mirror.REFERENCE_DIODE)), jobs=3)
    assert reference["least"] <= drawn["least"] and drawn["largest"] <= reference["largest"], (reference, drawn)


def test_chosen_candidate_is_in_the_table():
    assert sum(candidate.name == mirror_study.CHOSEN for candidate in mirror_study.CANDIDATES) == 1


def test_small_step_settles_as_the_loop_gain_predicts(tmp_path):
    # a 10 % step at 1 nA stays linear, and with about 70 degrees of margin the closed loop is close to one pole
    # at the unity-gain frequency, so the settling chain of the study is held against the loop run
    from analysis.kit import corners

    corner = corners()["tt"]
    text = CELL.read_text()
    loop = mirror.loop_corner(corner, text, [1.05e-9], tmp_path / "loop")[0]
    deck, up, down = mirror.bench_deck(corner, [text], [("0", "input_mirror")], {"0": "g"}, [1e-9],
                                       low=1e-9, high=1.1e-9)
    mirror.run_deck(tmp_path / "step", "bench.sp", deck)
    settled = mirror.settle_figures(tmp_path / "step", "0", up, down)
    tau = 1 / (2 * math.pi * loop["unity_hz"])
    assert loop["phase_margin_deg"] > 65
    assert settled["rise_s"] == pytest.approx(math.log(10) * tau, rel=0.3)
    assert settled["fall_s"] == pytest.approx(math.log(9) * tau, rel=0.3)


def test_extracted_loop_keeps_its_margin_at_every_corner(tmp_path):
    # 100 nA is where the margin is least; the run of make mirror_loop covers the other currents
    from concurrent.futures import ThreadPoolExecutor

    from analysis.kit import corners

    netlist = ROOT / "build" / "extracted" / "input_mirror.spice"
    assert netlist.is_file(), "make extracted writes the netlist"
    text = netlist.read_text()
    table = corners()
    with ThreadPoolExecutor(max_workers=5) as pool:
        results = dict(zip(table, pool.map(
            lambda name: mirror.loop_corner(table[name], text, [100e-9], tmp_path / name)[0], table)))
    margins = {name: result["phase_margin_deg"] for name, result in results.items()}
    assert min(margins.values()) >= mirror.PHASE_MARGIN_MIN_DEG, margins
