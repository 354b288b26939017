import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit  # noqa: E402
from analysis import output_load as load  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "output_load.spice"

OP_TEXT = """Circuit: output_load characterisation
load_ohm = 1.322e+06
load_tc_ohm = 1.316e+06
winner_out_v = 1.636
winner_tc_v = 1.635
winner_d_v = 1.257
winner_vdd_a = 2.738e-06
loser_out_v = 0.002713
loser_vdd_a = 3.05e-09
"""

GOOD_ROW = {"corner": "ff_hot", "load_mohm": 1.41, "load_tc_mohm": 1.12, "winner_out_v": 1.64, "winner_tc_v": 1.58,
            "winner_d_v": 1.5, "loser_out_v": 0.04,
            "winner_vdd_ua": 2.9, "loser_vdd_ua": 0.04, "vh_v": 0.56, "vl_v": 0.43, "buffer_ua": 0.099,
            "buffer_peak_ua": 10.6, "switch_us": 2.6, "bit_rise_us": 0.18, "bit_fall_us": 0.61}


def row(**changes):
    result = dict(GOOD_ROW)
    result.update(changes)
    return result


def write_wave(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))
    return path


def sweep(vh=0.7, vl=0.4, rest=0.1e-6, window=0.3e-6, points=4001):
    """Out ramps 0 to 1.8 V and back; y falls at vh and rises at vl in 0.2 us steps."""
    time = np.linspace(0, 400e-6, points)
    out = np.where(time <= 200e-6, time / 200e-6 * 1.8, (400e-6 - time) / 200e-6 * 1.8)
    up = vh / 1.8 * 200e-6
    down = 400e-6 - vl / 1.8 * 200e-6
    y = np.where((time < up) | (time > down), 1.8, 0.0)
    for start, low, high in ((up, 1.8, 0.0), (down, 0.0, 1.8)):
        inside = (time >= start) & (time < start + 0.2e-6)
        y = np.where(inside, low + (high - low) * (time - start) / 0.2e-6, y)
    current = np.full_like(time, rest)
    current[(time >= up - window) & (time < up)] = 1.5 * rest
    current[(time >= up) & (time < up + 0.2e-6)] = 10e-6
    bit = 1.8 - y
    return {"time": time, "out": out, "y": y, "bit": bit, "current": current}


# op figures

def test_op_figures_are_read():
    values = kit.figures(OP_TEXT, load.OP_NAMES)
    assert values["load_ohm"] == pytest.approx(1.322e6)


def test_op_figure_missing_is_refused():
    with pytest.raises(kit.SimulationError, match="loser_out_v"):
        kit.figures(OP_TEXT.replace("loser_out_v = 0.002713\n", ""), load.OP_NAMES)


def test_op_figure_garbled_is_refused():
    with pytest.raises(kit.SimulationError, match="not a number"):
        kit.figures(OP_TEXT.replace("= 1.636", "= v(outw)"), load.OP_NAMES)


def test_op_figure_nan_is_refused():
    with pytest.raises(kit.SimulationError, match="non-finite"):
        kit.figures(OP_TEXT.replace("= 1.257", "= nan"), load.OP_NAMES)


# waveform tables

def test_wave_is_read_by_column(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    path = write_wave(tmp_path / "edge.txt", time, time * 2, time * 3)
    wave = load.read_wave(path, load.EDGE_COLUMNS)
    assert wave["bit"][-1] == pytest.approx(3e-6)
    assert wave["out"][-1] == pytest.approx(2e-6)


def test_missing_wave_is_refused(tmp_path):
    with pytest.raises(kit.SimulationError, match="missing"):
        load.read_wave(tmp_path / "none.txt", load.EDGE_COLUMNS)


def test_wave_with_too_few_columns_is_refused(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    path = write_wave(tmp_path / "edge.txt", time, time)
    with pytest.raises(kit.SimulationError, match="columns"):
        load.read_wave(path, load.EDGE_COLUMNS)


def test_garbled_wave_is_refused(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("0 0 0 0\n1e-9 x 1e-9 0.1\n")
    with pytest.raises(kit.SimulationError, match="not a number"):
        load.read_wave(path, load.EDGE_COLUMNS)


def test_wave_with_nan_is_refused(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("0 0 0 0\n1e-9 nan 1e-9 0.1\n")
    with pytest.raises(kit.SimulationError, match="non-finite"):
        load.read_wave(path, load.EDGE_COLUMNS)


# crossings and thresholds

def test_crossing_is_interpolated_in_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert load.crossing(time, signal, 0.25, rising=True) == pytest.approx(0.25)
    assert load.crossing(time, signal, 0.25, rising=False) == pytest.approx(1.75)
    assert load.crossing(time, signal, 0.25, rising=True, after=1.0) == pytest.approx(2.25)


def test_missing_crossing_is_refused():
    with pytest.raises(ValueError, match="never rises"):
        load.crossing([0.0, 1.0], [0.0, 0.5], 0.9, rising=True)


def test_thresholds_of_a_known_sweep():
    vh, vl = load.thresholds(sweep(vh=0.7, vl=0.4))
    assert vh == pytest.approx(0.7, abs=0.002)
    assert vl == pytest.approx(0.4, abs=0.002)


def test_thresholds_keep_their_sense_when_the_points_are_swapped():
    vh, vl = load.thresholds(sweep(vh=0.45, vl=0.65))
    assert vh == pytest.approx(0.45, abs=0.002)
    assert vl == pytest.approx(0.65, abs=0.002)


# buffer current

def test_rest_current_skips_the_transition_and_its_guard():
    static, peak = load.buffer_current(sweep(rest=0.1e-6))
    assert static == pytest.approx(0.15e-6)
    assert peak == pytest.approx(10e-6)


def test_rest_current_is_the_largest_in_either_order():
    wave = sweep(rest=0.1e-6)
    first = wave["current"].copy()
    first[100] = 0.3e-6
    first[3900] = 0.2e-6
    wave["current"] = first
    assert load.buffer_current(wave)[0] == pytest.approx(0.3e-6)
    second = wave["current"].copy()
    second[100] = 0.2e-6
    second[3900] = 0.3e-6
    wave["current"] = second
    assert load.buffer_current(wave)[0] == pytest.approx(0.3e-6)


def test_buffer_current_without_rest_is_refused():
    wave = sweep()
    wave["y"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(ValueError, match="never rests"):
        load.buffer_current(wave)


def test_switch_time_is_the_longer_transition_in_either_order():
    time = np.linspace(0, 10, 1001)
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        y = np.full_like(time, 1.8)
        y[(time >= 2) & (time < 2 + first)] = 0.9
        y[(time >= 6) & (time < 6 + second)] = 0.9
        assert load.switch_time({"time": time, "y": y}) == pytest.approx(2.0, abs=0.02)


def test_switch_time_refuses_a_sweep_that_ends_between_the_rails():
    time = np.linspace(0, 1, 11)
    y = np.where(time < 0.5, 1.8, 0.9)
    with pytest.raises(ValueError, match="between the rails"):
        load.switch_time({"time": time, "y": y})


# edges

def test_settle_time_just_inside_and_outside_the_band():
    time = np.linspace(0, 2e-6, 2001)
    bit = 1.8 * (1 - np.exp(-time / 0.2e-6))
    settled = load.settle_time(time, bit, 0.0, 1.8)
    assert settled == pytest.approx(0.2e-6 * math.log(1.8 / load.BAND), rel=0.01)
    assert load.settle_time(time, bit, 0.0, 1.8, band=0.5) < settled


def test_settle_time_of_a_settled_signal_is_zero():
    time = np.linspace(0, 1e-6, 11)
    assert load.settle_time(time, np.full_like(time, 1.75), 0.0, 1.8) == 0.0


def test_settle_time_refuses_a_signal_that_never_settles():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="never settles"):
        load.settle_time(time, np.full_like(time, 1.0), 0.0, 1.8)


def test_edges_are_timed_from_the_out_step():
    time = np.linspace(0, 60e-6, 60001)
    out = np.where((time >= 20e-6) & (time < 40e-6), 1.8, 0.0)
    bit = np.zeros_like(time)
    rising = (time >= 20e-6) & (time < 40e-6)
    bit[rising] = 1.8 * (1 - np.exp(-(time[rising] - 20e-6) / 0.1e-6))
    falling = time >= 40e-6
    bit[falling] = 1.8 * np.exp(-(time[falling] - 40e-6) / 0.3e-6)
    rise, fall = load.edges({"time": time, "out": out, "bit": bit})
    assert rise == pytest.approx(0.1e-6 * math.log(18), rel=0.02)
    assert fall == pytest.approx(0.3e-6 * math.log(18), rel=0.02)


# limits

def test_good_row_has_no_problem():
    assert load.problems(row()) == []


@pytest.mark.parametrize("name, inside, outside", [
    ("load_mohm", 1.0001, 0.9999),
    ("load_tc_mohm", 1.0001, 0.9999),
    ("winner_out_v", 1.5001, 1.4999),
    ("winner_tc_v", 1.5001, 1.4999),
    ("loser_out_v", 0.2999, 0.3001),
    ("vh_v", 1.1999, 1.2001),
    ("vl_v", 0.3001, 0.2999),
    ("buffer_ua", 0.0999, 0.1001),
    ("bit_rise_us", 0.9999, 1.0001),
    ("bit_fall_us", 0.9999, 1.0001),
])
def test_each_limit_just_inside_and_past(name, inside, outside):
    assert load.problems(row(**{name: inside})) == []
    assert load.problems(row(**{name: outside}))


def test_loser_at_the_typical_corner_is_held_to_ten_millivolts():
    assert load.problems(row(corner="tt", loser_out_v=0.0099)) == []
    assert "loser" in load.problems(row(corner="tt", loser_out_v=0.0101))[0]


def test_thresholds_without_hysteresis_are_a_problem():
    assert "hysteresis" in load.problems(row(vh_v=0.5, vl_v=0.5))[0]


@pytest.mark.parametrize("value", [float("nan"), "0.5", None])
def test_a_row_with_a_bad_figure_is_refused(value):
    with pytest.raises(ValueError, match="not a number"):
        load.problems(row(vh_v=value))


# worst corner

def test_worst_picks_in_either_order():
    low = row(corner="a", load_mohm=1.1, load_tc_mohm=1.3)
    high = row(corner="b", load_mohm=1.5, load_tc_mohm=1.05)
    for rows in ([low, high], [high, low]):
        assert load.worst(rows, "load_mohm", largest=False) == ("a", 1.1)
        assert load.worst(rows, "load_mohm", largest=True) == ("b", 1.5)
        assert load.worst(rows, "load_tc_mohm", largest=False) == ("b", 1.05)


def test_worst_refuses_nan_and_no_rows():
    with pytest.raises(ValueError, match="nan"):
        load.worst([row(buffer_ua=float("nan"))], "buffer_ua", largest=True)
    with pytest.raises(ValueError, match="no rows"):
        load.worst([], "buffer_ua", largest=True)


# table

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    load.write_table([row(), row(corner="tt")], path)
    rows = load.read_table(path)
    assert [entry["corner"] for entry in rows] == ["ff_hot", "tt"]
    assert rows[0]["vh_v"] == pytest.approx(0.56)


def test_table_faults_are_refused(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        load.read_table(tmp_path / "none.csv")
    path = tmp_path / "table.csv"
    text = load.write_table([row()], path)
    path.write_text(text.replace(load.BANNER, "# something else"))
    with pytest.raises(ValueError, match="does not start"):
        load.read_table(path)
    path.write_text(text.replace("0.56", "high"))
    with pytest.raises(ValueError, match="vh_v"):
        load.read_table(path)
    path.write_text(text.replace("0.56", "nan"))
    with pytest.raises(ValueError, match="not finite"):
        load.read_table(path)
    path.write_text(load.BANNER + "\n" + ",".join(load.FIELDS) + "\n")
    with pytest.raises(ValueError, match="no rows"):
        load.read_table(path)


def test_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        load.main(["--netlist", str(tmp_path / "none.spice")])


# load length from the sink current

def tcl(command):
    script = f'source {ROOT}/layout/rules.tcl; source {ROOT}/layout/output_load.tcl; puts [{command}]'
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout.split()


def plan(sink_current):
    count, body, target = tcl(f"output_load::load_plan [dict replace $output_load::sizes sink_current {sink_current}]")
    return int(count), float(body), float(target)


def size_table():
    words = tcl("set output_load::sizes")
    return {name: float(value) for name, value in zip(words[::2], words[1::2])}


def test_load_length_follows_the_sink_current():
    count, body, target = plan(1.5e-6)
    assert count % 2 == 1
    assert target == pytest.approx(1.5 / 1.5e-6 * 1.12)
    half_count, half_body, _ = plan(3e-6)
    assert half_count * (half_body + 0.1) == pytest.approx(count * (body + 0.1) / 2, rel=0.05)


def test_load_plan_covers_the_target_at_the_hot_corner():
    # hand: 1700 ohm/sq, tc1 = -1.47e-3 - 5e-7 x 1700 = -2.32e-3 /K, tc2 = 2.7e-6 /K2, 100 K above tnom
    count, body, target = plan(1.5e-6)
    hot = 1 - 2.32e-3 * 100 + 2.7e-6 * 100 ** 2
    per_strip = 1700 * (body + 0.1008) / 0.2712 * hot
    assert (count, body) == (19, 11.73)
    assert count * per_strip >= target
    assert count * (per_strip - 0.01 * 1700 / 0.2712 * hot) < target
    assert (count - 2) * 1700 * (16.6 - 0.4 - 2 * 2.16 + 0.1008) / 0.2712 * hot < target


def test_size_table_coefficients_are_the_kits():
    sizes = size_table()
    corners = kit.corners()
    hot = corners["ff_hot"]
    length = [11.89]
    low = load.load_terms(length, hot)
    high = load.load_terms(length, corners["ss_hot"])
    sheet_low = load.global_scope(hot)["sw_sky130_fd_pr__res_xhigh_po_rs"]
    sheet_high = load.global_scope(corners["ss_hot"])["sw_sky130_fd_pr__res_xhigh_po_rs"]
    slope = (high["body_tc1"] - low["body_tc1"]) / (sheet_high - sheet_low)
    assert sizes["load_sheet_low"] == pytest.approx(sheet_low)
    assert sizes["body_tc1_sheet"] == pytest.approx(slope)
    assert sizes["body_tc1"] == pytest.approx(low["body_tc1"] - slope * sheet_low)
    assert sizes["body_tc2"] == pytest.approx(low["body_tc2"])
    assert sizes["load_hot"] == max(corner["temp"] for corner in corners.values())
    scope, models, _ = load.resistor_scope(hot, 11.89)
    assert sizes["body_tnom"] == load.coefficients(scope, models, load.BODY_MODEL)["tnom"]


# hand comparisons

SHEET = {"tt": 2000.0, "ss_cold": 2300.0, "ss_hot": 2300.0, "ff_cold": 1700.0, "ff_hot": 1700.0}


def extracted_strips():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing (make extracted writes it)")
    lengths = [float(match) for match in
               re.findall(r"sky130_fd_pr__res_xhigh_po_0p35 l=([0-9.]+)", EXTRACTED.read_text())]
    if not lengths:
        pytest.fail(f"{EXTRACTED} holds no res_xhigh_po_0p35")
    return lengths


def test_load_against_length_width_and_sheet():
    # hand: per strip, sheet x (l - 0.0592) / (0.35 - 0.056 - 0.0672 x 0.34) plus two heads of
    # 188.2 / (w_eff + 1.41), the kit's res_xhigh_po equations with the 0.35 um crowding term
    lengths = extracted_strips()
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    heads = 2 * 188.2 / (width + 1.41)
    rows = {entry["corner"]: entry for entry in load.read_table()}
    for corner, sheet in SHEET.items():
        hand = sum(sheet * (length - 0.0592) / width + heads for length in lengths) / 1e6
        assert rows[corner]["load_mohm"] == pytest.approx(hand, rel=0.03), corner


def test_winner_against_current_times_load():
    # hand: out = 1.5 uA x R on the corrected load at ff, 125 C, the one corner where it stays below
    # the clipping level; elsewhere out clips below VDD
    rows = {entry["corner"]: entry for entry in load.read_table()}
    hand = load.SINK_CURRENT * rows["ff_hot"]["load_tc_mohm"] * 1e6
    assert hand < load.VDD - 0.1
    assert rows["ff_hot"]["winner_tc_v"] == pytest.approx(hand, rel=0.12)
    for corner, entry in rows.items():
        for name, resistance in (("winner_out_v", "load_mohm"), ("winner_tc_v", "load_tc_mohm")):
            assert entry[name] < min(load.SINK_CURRENT * entry[resistance] * 1e6, load.VDD), (corner, name)


def test_temperature_correction_follows_the_table():
    # the corrected column against the simulated one through the kit's factors
    rows = {entry["corner"]: entry for entry in load.read_table()}
    lengths = extracted_strips()
    for name, corner in kit.corners().items():
        terms = load.load_terms(lengths, corner)
        expected = load.corrected_load(rows[name]["load_mohm"] * 1e6, terms) / 1e6
        assert rows[name]["load_tc_mohm"] == pytest.approx(expected, rel=2e-3), name


def test_extracted_cell_at_tt_matches_the_table(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing (make extracted writes it)")
    fresh = load.simulate(kit.corners()["tt"], EXTRACTED, tmp_path)
    assert load.problems(fresh) == []
    stored = {entry["corner"]: entry for entry in load.read_table()}["tt"]
    assert fresh["load_mohm"] == pytest.approx(stored["load_mohm"], rel=0.01)
    assert fresh["load_tc_mohm"] == pytest.approx(stored["load_tc_mohm"], rel=0.01)
    assert fresh["winner_tc_v"] == pytest.approx(stored["winner_tc_v"], abs=0.01)
    assert fresh["vh_v"] == pytest.approx(stored["vh_v"], abs=0.02)
    assert fresh["vl_v"] == pytest.approx(stored["vl_v"], abs=0.02)



# temperature coefficients of the kit's res_xhigh_po

KIT_FILES = (["continuous/models_resistors.spice", "continuous/models_global.spice",
              "rescap/sky130_fd_pr__model__res.model.spice"]
             + [f"continuous/parameters_{kind}_{level}.spice" for kind in ("res", "cap")
                for level in ("low", "nom", "high")]
             + [f"continuous/parameters_fet_{process}.spice" for process in ("tt", "ss", "ff")])


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit files that the correction reads, copied so that a test can spoil one."""
    source = kit.combined()
    for name in KIT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, tmp_path / name)
    monkeypatch.setattr(kit, "combined", lambda: tmp_path)
    return tmp_path


def spoil(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_corrected_load_by_hand_at_ff_hot():
    # hand: heads 2 x 188.2 / (0.35 - 0.056 - 0.0672 x 0.34 + 1.41) x 0.875 per strip at 25 C,
    # body factor 1 - 2.32e-3 x 100 + 2.7e-6 x 100^2, head factor 1 - 4.3e-4 x 100 - 1.3e-5 x 100^2
    terms = load.load_terms([11.89] * 19, kit.corners()["ff_hot"])
    heads = 19 * 2 * 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41) * 0.875
    body = 19 * 1700 * (11.89 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34)
    assert terms["head_ohm"] == pytest.approx(heads, rel=1e-6)
    assert terms["body_ohm"] == pytest.approx(body, rel=1e-6)
    assert terms["body_factor"] == pytest.approx(0.795)
    assert terms["head_factor"] == pytest.approx(0.827)
    simulated = 1.4130e6
    hand = (simulated - heads * 0.827) * 0.795 + heads * 0.827
    assert load.corrected_load(simulated, terms) == pytest.approx(hand, rel=1e-6)


def test_correction_lowers_the_load_hot_and_raises_it_cold():
    corners = kit.corners()
    for hot, cold in (("ff_hot", "ff_cold"), ("ss_hot", "ss_cold")):
        hot_terms = load.load_terms([11.89] * 19, corners[hot])
        cold_terms = load.load_terms([11.89] * 19, corners[cold])
        simulated = hot_terms["body_ohm"] + hot_terms["head_ohm"]
        assert load.corrected_load(simulated, hot_terms) < 0.8 * simulated
        assert load.corrected_load(simulated, cold_terms) > 1.15 * simulated


def test_coefficients_follow_the_sheet_resistance():
    corners = kit.corners()
    for name, tc1 in (("tt", -2.47e-3), ("ss_hot", -2.62e-3), ("ff_hot", -2.32e-3)):
        assert load.load_terms([11.89], corners[name])["body_tc1"] == pytest.approx(tc1), name


@pytest.mark.parametrize("old, new, message", [
    (".model resbody r tc1", "* .model resbody r tc1", "no .model resbody"),
    ("tc2 = 2.7e-6 tnom = 25", "tnom = 25", "gives no tc2"),
    ("{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "{-1.47e-3-5e-7*}", "can't be read"),
    ("{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "{-1.47e-3-5e-7*sw_xhigh_rs}", "sw_xhigh_rs is not defined"),
    ("tc1 = -4.3e-4", "tc1 = -4.3e-4x", "can't be read"),
    (".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  sky130_fd_pr__res_xhigh ", "holds no .subckt"),
    ("rend1 r0 t1 reshead r = {rhead}", "rend1 r0 t1 reshead", "gives no r"),
])
def test_a_missing_or_garbled_model_line_is_refused(kit_copy, old, new, message):
    spoil(kit_copy / "continuous/models_resistors.spice", old, new)
    with pytest.raises(load.ModelError, match=re.escape(message)):
        load.load_terms([11.89], kit.corners()["ff_hot"])


def test_a_missing_or_garbled_sheet_parameter_is_refused(kit_copy):
    path = kit_copy / "continuous/parameters_res_low.spice"
    line = next(line for line in path.read_text().splitlines() if "sw_sky130_fd_pr__res_xhigh_po_rs" in line)
    spoil(path, line, "* " + line)
    with pytest.raises(load.ModelError, match="sw_sky130_fd_pr__res_xhigh_po_rs is not defined"):
        load.load_terms([11.89], kit.corners()["ff_hot"])
    spoil(path, "* " + line, line.replace("-300.0}", "-300.0"))
    with pytest.raises(load.ModelError, match="can't be read"):
        load.load_terms([11.89], kit.corners()["ff_hot"])


def test_a_missing_model_file_is_refused(kit_copy):
    (kit_copy / "rescap/sky130_fd_pr__model__res.model.spice").unlink()
    with pytest.raises(load.ModelError, match="missing"):
        load.load_terms([11.89], kit.corners()["ff_hot"])


def test_a_load_that_is_not_these_strips_is_refused():
    terms = load.load_terms([11.89] * 19, kit.corners()["tt"])
    simulated = terms["body_ohm"] + terms["head_ohm"]
    assert load.corrected_load(simulated * 1.019, terms) > 0
    with pytest.raises(load.ModelError, match="not the kit's"):
        load.corrected_load(simulated * 1.021, terms)
    with pytest.raises(load.ModelError, match="not the kit's"):
        load.corrected_load(simulated * 0.979, terms)


def test_strip_lengths_are_read_and_faults_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("X1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89\n"
                    "X2 b c VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.5\nX3 c d e f sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    assert load.strip_lengths(path) == [11.89, 5.5]
    path.write_text("X1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=long\n")
    with pytest.raises(load.ModelError, match="no readable l"):
        load.strip_lengths(path)
    path.write_text("X3 c d e f sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(load.ModelError, match="holds no"):
        load.strip_lengths(path)
    with pytest.raises(load.ModelError, match="missing"):
        load.strip_lengths(tmp_path / "none.spice")


def test_ngspice_drops_the_body_coefficients_and_keeps_the_heads(tmp_path):
    # the correction scales only the body of the simulated load; if ngspice starts to apply the
    # body's coefficients itself, this fails and the correction would count them twice
    corners = kit.corners()
    found = {}
    for name in ("ff_cold", "ff_hot"):
        deck = "\n".join(kit.header(corners[name], "strip") + [
            "vstrip a 0 0.1", "xstrip a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=11.89", ".control", "op",
            "let r = 0.1 / (-i(vstrip))", 'echo "strip_ohm = $&r"', ".endc", ".end"])
        text = kit.run_deck(tmp_path / name, "strip.sp", deck)
        found[name] = kit.figures(text, ("strip_ohm",))["strip_ohm"]
    cold = load.load_terms([11.89], corners["ff_cold"])
    hot = load.load_terms([11.89], corners["ff_hot"])
    heads_shift = hot["head_ohm"] * (hot["head_factor"] - cold["head_factor"])
    assert found["ff_hot"] - found["ff_cold"] == pytest.approx(heads_shift, rel=0.05, abs=5.0)
