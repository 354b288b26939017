import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import hand, kit, wta_op  # noqa: E402


def values(**changes):
    result = {"sink_v": 0.38, "winner_a_v": 1.2, "loser_a_v": 0.06, "mf_margin_v": 0.89, "headroom_v": 0.6}
    result.update(changes)
    return result


def test_group_net_just_inside_and_past_its_limit():
    assert wta_op.problems(values(sink_v=0.4999)) == []
    assert "group net" in wta_op.problems(values(sink_v=0.5001))[0]


def test_mf_margin_just_inside_and_past_its_limit():
    assert wta_op.problems(values(mf_margin_v=0.1501)) == []
    assert "M_F" in wta_op.problems(values(mf_margin_v=0.1499))[0]


def test_missing_netlist_stops_the_study(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        wta_op.main(["--netlist", str(tmp_path / "none.spice")])


def test_group_net_moves_one_decade_as_weak_inversion_predicts(tmp_path):
    # second source: a decade of M_S current moves the group net by ln(10) / (gm/ID)
    corner = kit.corners()["tt"]
    netlist = ROOT / "cells" / "wta_element.spice"
    low = wta_op.simulate(corner, netlist, 1e-9, 0.8e-9, 1.5e-6, tmp_path)
    high = wta_op.simulate(corner, netlist, 10e-9, 8e-9, 1.5e-6, tmp_path)
    gm_id = hand.read_pelgrom()["nfet_01v8"]["gm_id_10na_per_v"]
    expected = math.log(10) / gm_id
    assert high["sink_v"] - low["sink_v"] == pytest.approx(expected, rel=0.15)
