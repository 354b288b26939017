import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import hand, kit, wta_op  # noqa: E402


def values(**changes):
    result = {"sink_v": 0.38, "winner_a_v": 1.2, "loser_a_v": 0.06, "mf_margin_v": 0.89, "headroom_v": 0.6,
              "element_ua": 0.1}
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


def test_element_supply_is_its_follower_bias(tmp_path):
    # hand value: M_CB mirrors the 0.1 uA of the vsp diode 1:1, and the clamp adds a few nA at most
    values = wta_op.simulate(kit.corners()["tt"], ROOT / "cells" / "wta_element.spice", 12e-9, 10e-9, 1.5e-6, tmp_path)
    assert values["element_ua"] == pytest.approx(wta_op.STARVE_A * 1e6, rel=0.25)


SCHEMATIC = ROOT / "cells" / "wta_element.spice"


def deck_of(monkeypatch, tmp_path, netlist=SCHEMATIC):
    decks = []

    def fake(folder, name, deck):
        decks.append(deck)
        return "".join(f"{name} = 0.5\n" for name in wta_op.NAMES)

    monkeypatch.setattr(wta_op, "run_deck", fake)
    wta_op.simulate(kit.corners()["tt"], netlist, 12e-9, 10e-9, 7.5e-6, tmp_path)
    return decks[0].splitlines()


def test_deck_biases_the_clamp_follower_from_vsp(monkeypatch, tmp_path):
    lines = deck_of(monkeypatch, tmp_path)
    assert "x1 a1 d1 sink vsp velem 0 wta_element" in lines and "x2 a2 d2 sink vsp velem 0 wta_element" in lines
    assert "istarve vsp 0 dc 1e-07" in lines
    assert "xstarve vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4" in lines


@pytest.mark.parametrize("ports", ["a d sink VSS", "a d sink vsp VSS VDD", "a d sink vsp VDD VSS gs"])
def test_netlist_with_other_ports_is_refused(monkeypatch, tmp_path, ports):
    text = SCHEMATIC.read_text()
    assert "wta_element a d sink vsp VDD VSS" in text
    netlist = tmp_path / "wta_element.spice"
    netlist.write_text(text.replace("wta_element a d sink vsp VDD VSS", f"wta_element {ports}"))
    with pytest.raises(ValueError, match="ports"):
        deck_of(monkeypatch, tmp_path, netlist)
    with pytest.raises(SystemExit, match="ports"):
        wta_op.main(["--netlist", str(netlist)])


def test_netlist_without_the_element_is_refused(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SystemExit, match="wta_element"):
        wta_op.main(["--netlist", str(netlist)])
