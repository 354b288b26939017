import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, tile_bench, tile_settle  # noqa: E402
from analysis.kit import SimulationError, corners  # noqa: E402
from analysis.tile_bench import Frame  # noqa: E402

PIXELS = 2
PORTS = "bit0 bit1 out0 out1 ibias vr VDD VSS VDDD VSSD"
DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2"


def extracted(ports=PORTS, diodes=(f"X1 VSS pd0 {DIODE}", f"X2 VSS pd1 {DIODE}", f"X3 VSS VDD {DIODE}")):
    return "\n".join(["* line_detector, extracted by Magic", f".subckt line_detector {ports}",
                      "X0 out0 d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1", *diodes,
                      "Cw0 VDD VSS 1e-15", ".ends line_detector"]) + "\n"


def tile(tmp_path, text=None):
    path = tmp_path / "line_detector.spice"
    path.write_text(extracted() if text is None else text)
    return tile_bench.read_tile(path)


def state(**changes):
    values = {"out0": 1.69, "out1": 0.006, "bit0": 1.8, "bit1": 0.0, "a0": 0.9, "vdd#branch": -2e-5}
    values.update(changes)
    return values


# the tile's body

def test_every_photodiode_takes_the_drawn_perimeter(tmp_path):
    found = tile(tmp_path)
    assert found.pixels == PIXELS
    diodes = [line for line in found.body if "diode_ps2dn" in line]
    assert len(diodes) == 3
    assert all(line.endswith(f"{DIODE} perim=53.4") for line in diodes)
    assert "X0 out0 d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1" in found.body


@pytest.mark.parametrize("text, message", [
    (extracted(ports="bit0 bit1 out0 out1 ibias VDD VSS VDDD VSSD"), "has ports"),
    (extracted(ports="bit0 out0 bit1 out1 ibias vr VDD VSS VDDD VSSD"), "has ports"),
    (extracted(diodes=(f"X1 VSS pd0 {DIODE}",)), "no single photodiode on pd1"),
    (extracted(diodes=(f"X1 VSS pd0 {DIODE}", f"X2 VSS pd1 {DIODE}", f"X4 VSS pd1 {DIODE}")),
     "no single photodiode on pd1"),
    (extracted(diodes=(f"X1 VSS pd0 {DIODE} perim=53.4", f"X2 VSS pd1 {DIODE}")), "has a perimeter already"),
    (extracted().replace(".ends line_detector", ""), "no .ends"),
    ("* nothing here\n", "no subcircuit"),
])
def test_a_wrong_or_garbled_tile_is_refused(tmp_path, text, message):
    with pytest.raises((SimulationError, ValueError), match=message):
        tile(tmp_path, text)


def test_a_missing_tile_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="is missing"):
        tile_bench.read_tile(tmp_path / "line_detector.spice")


def test_a_zero_area_junction_leaks_nothing_and_needs_gmin_stepping(tmp_path):
    # the reason the perimeter goes onto the extracted junction instead of a second junction beside it
    corner = corners()["tt"]
    deck = kit.header(corner, "zero-area junction") + [
        "v1 c1 0 0.35", "x1 0 c1 sky130_fd_pr__model__parasitic__diode_ps2dn area=0 perim=53.4",
        "v2 c2 0 0.35", "x2 0 c2 sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2 perim=53.4",
        ".control", "op", "print i(v1) i(v2)", ".endc", ".end"]
    output = kit.run_deck(tmp_path, "zero.sp", "\n".join(deck) + "\n")
    assert "gmin" in tile_bench.stepping((tmp_path / "zero.sp.out").read_text())
    values = tile_bench.node_values(output)
    assert values["i(v1)"] == 0.0
    assert values["i(v2)"] < -1e-14


# the frame

def test_the_frame_writes_the_benches_sources_and_shuts_every_stepping(tmp_path):
    found = tile(tmp_path)
    inputs = tile_bench.spot(PIXELS, 1, count=1)
    text = tile_bench.deck(found, Frame(corners()["tt"], inputs, nodesets=tile_bench.nodesets(state())), ["op"])
    lines = text.splitlines()
    for card in ("vdd VDD 0 dc 1.8", "vddd VDDD 0 dc 1.8", "vss VSS 0 0", "vssd VSSD 0 0",
                 "vbias bias_supply 0 dc 1.8", "iref bias_supply ibias dc 1.5e-06", "vr vr 0 dc 0",
                 "iph0 pd0 VSS dc 1e-10", "iph1 pd1 VSS dc 1e-09", "cbit0 bit0 0 1e-11", "cbit1 bit1 0 1e-11",
                 ".option gminsteps=0 srcsteps=0", "optran 1 0 0 0 10u 0", ".option gmin=1e-15",
                 ".nodeset v(out0)=1.69", ".nodeset v(a0)=0.9"):
        assert card in lines, card
    assert not [line for line in lines if "#" in line or "uic" in line or line.startswith(".subckt")]
    assert lines.index(".control") > lines.index(".option gminsteps=0 srcsteps=0")


def test_the_power_up_frame_raises_every_source_from_zero(tmp_path):
    found = tile(tmp_path)
    frame = Frame(corners()["tt"], {0: 1e-9}, mode="maximum", ramp_s=2e-6)
    lines = tile_bench.lines(found, frame)
    for card in ("vdd VDD 0 pwl(0 0 2e-06 1.8)", "vddd VDDD 0 pwl(0 0 2e-06 1.8)", "vr vr 0 pwl(0 0 2e-06 1.8)",
                 "iref bias_supply ibias pwl(0 0 2e-06 1.5e-06)", "iph0 pd0 VSS pwl(0 0 2e-06 1e-09)",
                 "iph1 pd1 VSS pwl(0 0 2e-06 0)"):
        assert card in lines, card


@pytest.mark.parametrize("frame", [
    Frame({"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}, {2: 1e-9}),
    Frame({"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}, {}, mode="both"),
])
def test_the_frame_refuses_a_pixel_or_mode_it_does_not_have(tmp_path, frame):
    with pytest.raises(ValueError):
        tile_bench.lines(tile(tmp_path), frame)


def test_the_spot_and_its_move():
    assert tile_bench.spot(20, 8) == {pixel: (1e-9 if 8 <= pixel <= 12 else 0.1e-9) for pixel in range(20)}
    sources = tile_bench.move_sources(20, 8, 15)
    assert sources[0] == "imove8 0 pd8 pwl(0 0 1e-05 0 1.001e-05 9e-10)"
    assert sources[-1] == "imove19 pd19 0 pwl(0 0 1e-05 0 1.001e-05 9e-10)"
    assert len(sources) == 10
    for first in (-1, 16):
        with pytest.raises(ValueError):
            tile_bench.spot(20, first)
    for moved in (12, 16):
        with pytest.raises(ValueError):
            tile_bench.move_sources(20, 8, moved)


def test_nodesets_leave_out_sources_branches_and_device_nodes():
    values = state(**{"vdd": 1.8, "time": 1.5e-4, "i(vdd)": -2e-5, "m.x3.msky130_fd_pr__nfet_01v8#body": 0.0})
    assert sorted(tile_bench.nodesets(values)) == ["a0", "bit0", "bit1", "out0", "out1"]


# the physical-state check

@pytest.mark.parametrize("value", [1.9, -0.1, 1.8, 0.0])
def test_a_node_at_the_rail_margin_is_physical(value):
    assert tile_bench.physical(state(a0=value), 1.8, PIXELS)["a0"] == value


@pytest.mark.parametrize("value", [1.9001, -0.1001, math.nan, math.inf, -math.inf])
def test_a_node_past_the_rail_margin_or_not_finite_is_refused(value):
    with pytest.raises(SimulationError):
        tile_bench.physical(state(a0=value), 1.8, PIXELS)


def test_a_branch_current_is_not_a_node():
    assert tile_bench.physical(state(**{"vdd#branch": -3.0}), 1.8, PIXELS)


@pytest.mark.parametrize("first, second", [(-2934.0, 2.5), (2.5, -2934.0)])
def test_the_refusal_names_the_node_farthest_beyond(first, second):
    with pytest.raises(SimulationError, match=r"2 nodes beyond the rails, (out1|a0) at -2934 V"):
        tile_bench.physical(state(out1=first, a0=second), 1.8, PIXELS)


def test_a_state_without_an_output_is_refused():
    values = state()
    del values["bit1"]
    with pytest.raises(SimulationError, match="no bit1"):
        tile_bench.physical(values, 1.8, PIXELS)


def test_printed_values_are_read_and_a_garbled_one_refused():
    assert tile_bench.node_values("out0 = 1.692e+00\nvdd#branch = -2.1e-05\nnoise\n") == {
        "out0": 1.692, "vdd#branch": -2.1e-5}
    with pytest.raises(SimulationError, match="not a number"):
        tile_bench.node_values("out0 = 1.6.9\n")


# the stepping notes

@pytest.mark.parametrize("note, found", [
    ("Note: Starting dynamic gmin stepping", ["gmin"]),
    ("Note: Starting true gmin stepping", ["gmin"]),
    ("Note: Starting spice3 gmin stepping", ["gmin"]),
    ("Note: Starting source stepping", ["source"]),
    ("Note: Transient op started", ["transient"]),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping",
     ["gmin", "source"]),
    ("Reference value :  0.00000e+00", []),
])
def test_stepping_notes(note, found):
    assert tile_bench.stepping(note) == found


class Ngspice:
    def __init__(self, stdout, stderr=""):
        self.stdout, self.stderr = stdout, stderr

    def __call__(self, args, **options):
        return subprocess.CompletedProcess(args, 0, stdout=self.stdout, stderr=self.stderr)


def test_a_run_that_stepped_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", Ngspice("out0 = 1.7\n", "Note: Starting dynamic gmin stepping\n"
                                                                   "Note: Dynamic gmin stepping completed\n"))
    with pytest.raises(SimulationError, match="needed gmin stepping"):
        tile_bench.run(tmp_path, "op.sp", "* op\n.end\n")


def test_a_run_without_stepping_passes(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", Ngspice("out0 = 1.7\n"))
    result = tile_bench.run(tmp_path, "op.sp", "* op\n.end\n")
    assert result.stepping == [] and result.output == "out0 = 1.7\n"


# the raw file of a run's last point

RAW = """Title: * tile power-up at tt
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out0)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t1.49e-04
\t1.6
\t-2.0e-05

 1\t1.50e-04
\t1.692
\t-2.1e-05
"""


def test_the_last_point_of_a_raw_file(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW)
    assert tile_bench.last_point(path) == {"time": 1.5e-4, "out0": 1.692, "i(vdd)": -2.1e-5}


@pytest.mark.parametrize("text, message", [
    (RAW.replace("\t-2.1e-05\n", ""), "holds 5 values for 3 variables"),
    (RAW.replace("1.692", "1.6x2"), "not a number"),
    (RAW.replace("Values:", "Valeurs:"), "not an ngspice ASCII raw file"),
    ("", "not an ngspice ASCII raw file"),
])
def test_a_garbled_raw_file_is_refused(tmp_path, text, message):
    path = tmp_path / "power_up.raw"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        tile_bench.last_point(path)


def test_a_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="is missing"):
        tile_bench.last_point(tmp_path / "power_up.raw")


# the settling judge

STEP_S = 0.5e-6
START_S = 10e-6
WINNERS = {2, 3}


def times(count=401):
    return [index * STEP_S for index in range(count)]


def step(before, after, at_us, count=401):
    return [after if index * STEP_S >= START_S + at_us * 1e-6 - 1e-12 else before for index in range(count)]


def waves(**changes):
    found = {0: step(1.69, 0.006, 20), 1: step(1.69, 0.006, 30), 2: step(0.006, 1.69, 40),
             3: step(0.006, 1.69, 50), 4: step(0.006, 0.006, 0)}
    found.update({int(key[1:]): value for key, value in changes.items()})
    return found


def test_settling_is_the_last_time_outside_a_band():
    settle, winner_v, loser_v = tile_settle.settle(times(), waves(), WINNERS, START_S)
    # the last sample outside is one step before the entry at 50 us
    assert settle == pytest.approx(49.5e-6)
    assert (winner_v, loser_v) == (1.69, 0.006)


@pytest.mark.parametrize("first, second", [(40, 70), (70, 40)])
def test_settling_is_set_by_the_later_winner_in_either_order(first, second):
    settle, _, _ = tile_settle.settle(times(), waves(p2=step(0.006, 1.69, first), p3=step(0.006, 1.69, second)),
                                      WINNERS, START_S)
    assert settle == pytest.approx(69.5e-6)


@pytest.mark.parametrize("first, second", [(1.5, 1.3), (1.3, 1.5)])
def test_the_lowest_winner_is_reported_in_either_order(first, second):
    _, winner_v, _ = tile_settle.settle(times(), waves(p2=step(0.006, first, 40), p3=step(0.006, second, 40)),
                                        WINNERS, START_S)
    assert winner_v == 1.3


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_the_highest_loser_is_reported_in_either_order(first, second):
    _, _, loser_v = tile_settle.settle(times(), waves(p0=step(1.69, first, 20), p4=step(second, second, 0)),
                                       WINNERS, START_S)
    assert loser_v == 0.2


def test_outputs_at_the_band_edges_are_settled():
    settle, winner_v, loser_v = tile_settle.settle(
        times(), waves(p3=step(0.006, 1.2, 50), p4=step(0.3, 0.3, 0)), WINNERS, START_S)
    assert settle == pytest.approx(49.5e-6)
    assert (winner_v, loser_v) == (1.2, 0.3)


@pytest.mark.parametrize("change", [{"p3": step(0.006, 1.1999, 50)}, {"p4": step(0.3001, 0.3001, 0)}])
def test_outputs_just_past_the_band_edges_are_unsettled(change):
    settle, _, _ = tile_settle.settle(times(), waves(**change), WINNERS, START_S)
    assert settle is None


def test_a_loser_that_rises_late_and_falls_back_sets_the_time():
    bump = step(0.006, 0.006, 0)
    bump[round((START_S + 80e-6) / STEP_S)] = 0.31
    settle, _, _ = tile_settle.settle(times(), waves(p4=bump), WINNERS, START_S)
    assert settle == pytest.approx(80e-6)


@pytest.mark.parametrize("arguments, message", [
    ((times(), waves(), {2, 5}, START_S), "every winner"),
    ((times(), {}, set(), START_S), "every winner"),
    ((times(400), waves(), WINNERS, START_S), "differ in length"),
    ((times(), waves(), WINNERS, 300e-6), "do not cover"),
    ((times()[::-1], waves(), WINNERS, START_S), "cover|backwards"),
    ((times(), waves(p1=[math.nan] * 401), WINNERS, START_S), "not finite"),
])
def test_the_judge_refuses_missing_or_garbled_waveforms(arguments, message):
    with pytest.raises(ValueError, match=message):
        tile_settle.settle(*arguments)


def row(**changes):
    found = {"settle_us": 74.3, "stop_us": 200, "winner_v": 1.692, "loser_v": 0.0056, "start_winner_v": 1.692,
             "start_loser_v": 0.0056, "stepping": []}
    found.update(changes)
    return found


@pytest.mark.parametrize("changes", [{}, {"settle_us": 100.0}, {"winner_v": 1.2}, {"loser_v": 0.3},
                                     {"start_winner_v": 1.2}, {"start_loser_v": 0.3}])
def test_a_row_at_its_limits_passes(changes):
    assert tile_settle.misses(row(**changes)) == []


@pytest.mark.parametrize("changes, message", [
    ({"settle_us": 100.1}, "0.1 us over"),
    ({"settle_us": None, "stop_us": 400}, "unsettled at 400 us"),
    ({"winner_v": 1.1999}, "lowest winner 1.200 V"),
    ({"loser_v": 0.3001}, "highest loser 0.300 V"),
    ({"stepping": ["gmin"]}, "needed gmin stepping"),
    ({"start_winner_v": 1.1999}, "not the spot's"),
    ({"start_loser_v": 0.3001}, "not the spot's"),
])
def test_a_row_past_a_limit_is_missed(changes, message):
    found = tile_settle.misses(row(**changes))
    assert len(found) == 1 and message in found[0]
