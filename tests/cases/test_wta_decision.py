import csv
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import hand, wta_loop, wta_study  # noqa: E402
from analysis.kit import corners  # noqa: E402

LOOPS = ROOT / "analysis" / "wta_loops"
SIZING = ROOT / "analysis" / "wta_sizing.csv"


def table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def deciding_point(path):
    rows = [row for row in table(path) if row["phase_margin_deg"]]
    row = min(rows, key=lambda row: float(row["phase_margin_deg"]))
    return row["corner"], row["mode"], float(row["current_a"]), float(row["phase_margin_deg"])


def rerun(candidate, point, tmp_path):
    name, mode, current, _ = point
    bench = wta_loop.Bench(candidate, mode, wta_loop.inputs(current))
    return wta_loop.loop_point(bench, corners()[name], tmp_path / "loop")


# the study's choice

def test_sizing_table_marks_the_chosen_candidate():
    rows = table(SIZING)
    chosen = [row for row in rows if row["chosen"] == "yes"]
    assert [row["candidate"] for row in chosen] == [wta_study.CHOSEN]
    assert chosen[0]["fails"] == ""
    assert {row["candidate"]: row["description"] for row in rows} == \
        {candidate.name: candidate.label() for candidate in wta_study.CANDIDATES}


def test_chosen_loop_table_is_the_chosen_candidate():
    first = (LOOPS / "wta_loop_chosen.csv").read_text().splitlines()[0]
    assert f"for {wta_study.CHOSEN}:" in first




# the drawn element

def test_drawn_loop_table_is_the_drawn_element():
    first = (LOOPS / "wta_loop_drawn.csv").read_text().splitlines()[0]
    assert first == f"{wta_loop.BANNER} for {wta_loop.DRAWN.name}: {wta_loop.DRAWN.label()}"
    assert hand.WTA_LOOP_CSV == LOOPS / "wta_loop_drawn.csv"


# the drawn element and the study's choice, each against its own table
ELEMENTS = [("drawn", "wta_loop_drawn.csv"), ("chosen", "wta_loop_chosen.csv")]


@pytest.mark.parametrize("name, csv_name", ELEMENTS)
def test_element_holds_at_its_deciding_point(tmp_path, name, csv_name):
    point = deciding_point(LOOPS / csv_name)
    assert point[3] >= wta_loop.PHASE_MARGIN_MIN_DEG
    candidate = wta_loop.DRAWN if name == "drawn" else wta_loop.candidate_named(name)
    result = rerun(candidate, point, tmp_path)
    assert result["phase_margin_deg"] >= wta_loop.PHASE_MARGIN_MIN_DEG
    assert result["phase_margin_deg"] == pytest.approx(point[3], abs=0.5)


@pytest.mark.parametrize("csv_name", [csv_name for _, csv_name in ELEMENTS])
def test_element_holds_every_kick_in_its_table(csv_name):
    rows = [row for row in table(LOOPS / csv_name) if row["kick_held"]]
    assert len(rows) == 25
    assert all(row["kick_held"] == "yes" for row in rows)


# hand model of the loop against the simulated point

def test_hand_model_agrees_with_the_loop_table():
    row = hand.read_wta_loop_point()
    figures = hand.wta_loop_hand(row)
    assert hand.wta_loop_agrees(figures, row)


@pytest.mark.parametrize("key", ["ms_cdg", "ms_gm", "ca_cgg"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_hand_model_catches_a_factor_of_two(key, factor):
    row = hand.read_wta_loop_point()
    changed = dict(row, **{key: row[key] * factor})
    assert not hand.wta_loop_agrees(hand.wta_loop_hand(changed), row)


def test_hand_model_refuses_a_positive_transcapacitance():
    row = hand.read_wta_loop_point()
    with pytest.raises(ValueError, match="positive"):
        hand.wta_loop_hand(dict(row, ms_cdg=-row["ms_cdg"]))


def test_hand_model_needs_its_point(tmp_path):
    text = hand.WTA_LOOP_CSV.read_text().splitlines()
    header, rows = text[:2], text[2:]
    kept = [line for line in rows if not line.startswith("tt,centroid,3.6e-08")]
    assert len(kept) == len(rows) - 1
    missing = tmp_path / "missing.csv"
    missing.write_text("\n".join(header + kept) + "\n")
    with pytest.raises(ValueError, match="0 rows"):
        hand.read_wta_loop_point(missing)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(header + [line.replace("tt,centroid,3.6e-08,", "tt,centroid,3.6e-08x,")
                                           for line in rows]) + "\n")
    with pytest.raises(ValueError):
        hand.read_wta_loop_point(garbled)
    with pytest.raises(FileNotFoundError):
        hand.read_wta_loop_point(tmp_path / "absent.csv")


def test_hand_report_prints_the_loop_section():
    from io import StringIO
    out = StringIO()
    hand.report(hand.read_pelgrom(), hand.read_ms_size(), loop=hand.read_wta_loop_point(), out=out)
    text = out.getvalue()
    assert "[wta_loop]" in text and "agree = true" in text
    margin = float(text.split("phase_margin_deg_simulated = ")[1].split()[0])
    assert math.isfinite(margin)
