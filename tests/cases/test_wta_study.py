import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import hand, wta_loop, wta_study  # noqa: E402
from analysis.kit import SimulationError  # noqa: E402
from analysis.kit import corners  # noqa: E402
from analysis.wta_loop import DRAWN, Bench, Candidate  # noqa: E402

STEP_S = 1 / 2e6
START_S = wta_study.SETTLE_AT_S
POINTS = 821
PIXELS = (0, 5, 10, 15)
OLD = wta_study.SETTLE_FROM
NEW = wta_study.SETTLE_TO


def times():
    return [index / 2e6 for index in range(POINTS)]


def wave(before, after, at_us, bump=None):
    """A step from before to after at at_us past the move, with an optional (level, from_us, to_us) bump."""
    start = round(START_S / STEP_S)
    values = [after if index >= start + round(at_us * 1e-6 / STEP_S) else before for index in range(POINTS)]
    if bump:
        level, first, last = bump
        for index in range(start + round(first * 1e-6 / STEP_S), start + round(last * 1e-6 / STEP_S)):
            values[index] = level
    return values


def move(new_at_us=20.0, old_at_us=12.0, changes=None):
    """The winner moving from pixel 10 to pixel 15, with the two other pixels low throughout."""
    waves = {0: wave(0.02, 0.02, 0), 5: wave(0.02, 0.02, 0), OLD: wave(1.5, 0.02, old_at_us),
             NEW: wave(0.02, 1.5, new_at_us)}
    waves.update(changes or {})
    return waves


def settled_at(found, entry_us):
    # the reported time is the last sample outside a band, up to one step before the entry
    return entry_us * 1e-6 - STEP_S - 1e-12 <= found <= entry_us * 1e-6 + 1e-12


def candidate(name):
    return next(candidate for candidate in wta_study.CANDIDATES if candidate.name == name)


# settling

def test_settle_time_of_a_known_move():
    settle, winner_v, loser_v = wta_study.settle_time(times(), move(), NEW, START_S)
    assert settled_at(settle, 20)
    assert (winner_v, loser_v) == (1.5, 0.02)


@pytest.mark.parametrize("new_at_us, old_at_us", [(20.0, 35.0), (35.0, 20.0)])
def test_settle_time_is_set_by_the_later_output(new_at_us, old_at_us):
    settle, _, _ = wta_study.settle_time(times(), move(new_at_us, old_at_us), NEW, START_S)
    assert settled_at(settle, 35)


def test_winner_that_never_reaches_1_2_v_is_unsettled():
    settle, winner_v, _ = wta_study.settle_time(times(), move(changes={NEW: wave(0.02, 1.199, 20)}), NEW, START_S)
    assert settle is None
    assert winner_v == 1.199


def test_winner_at_1_2_v_and_losers_at_0_3_v_are_settled():
    waves = move(changes={NEW: wave(0.02, 1.2, 20), 5: wave(0.3, 0.3, 0)})
    settle, winner_v, loser_v = wta_study.settle_time(times(), waves, NEW, START_S)
    assert settled_at(settle, 20)
    assert (winner_v, loser_v) == (1.2, 0.3)


@pytest.mark.parametrize("pixel", [0, 5, OLD])
def test_loser_that_ends_just_above_0_3_v_is_unsettled(pixel):
    settle, _, loser_v = wta_study.settle_time(times(), move(changes={pixel: wave(0.02, 0.301, 30)}), NEW, START_S)
    assert settle is None
    assert loser_v == 0.301


@pytest.mark.parametrize("pixel", [0, 5])
def test_loser_that_leaves_its_band_late_moves_the_time(pixel):
    waves = move(changes={pixel: wave(0.02, 0.02, 0, bump=(0.301, 200, 205))})
    settle, _, loser_v = wta_study.settle_time(times(), waves, NEW, START_S)
    assert settled_at(settle, 205)
    assert loser_v == 0.02


def test_loser_that_touches_0_3_v_does_not_move_the_time():
    waves = move(changes={5: wave(0.02, 0.02, 0, bump=(0.3, 200, 205))})
    assert settled_at(wta_study.settle_time(times(), waves, NEW, START_S)[0], 20)


def test_winner_that_dips_late_moves_the_time():
    waves = move(changes={NEW: wave(0.02, 1.5, 20, bump=(1.199, 300, 301))})
    assert settled_at(wta_study.settle_time(times(), waves, NEW, START_S)[0], 301)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_highest_loser_at_the_end_is_picked_either_way(first, second):
    waves = move(changes={0: wave(0.02, first, 30), 5: wave(0.02, second, 30)})
    assert wta_study.settle_time(times(), waves, NEW, START_S)[2] == 0.2


def test_outputs_before_the_move_do_not_count():
    waves = {0: wave(0.9, 0.02, 0), 5: wave(0.9, 0.02, 0), OLD: wave(0.9, 0.02, 0), NEW: wave(0.02, 1.5, 0)}
    assert wta_study.settle_time(times(), waves, NEW, START_S)[0] == 0


def test_unequal_lengths_are_refused():
    waves = move()
    waves[5] = waves[5][:-1]
    with pytest.raises(ValueError, match="length"):
        wta_study.settle_time(times(), waves, NEW, START_S)
    with pytest.raises(ValueError, match="length"):
        wta_study.settle_time(times()[:-1], move(), NEW, START_S)


def test_missing_winner_is_refused():
    waves = move()
    del waves[NEW]
    with pytest.raises(ValueError, match="winner"):
        wta_study.settle_time(times(), waves, NEW, START_S)


@pytest.mark.parametrize("cut", [slice(21, None), slice(0, 21), slice(0, 0)])
def test_waveforms_that_miss_the_move_are_refused(cut):
    waves = {pixel: values[cut] for pixel, values in move().items()}
    with pytest.raises(ValueError):
        wta_study.settle_time(times()[cut], waves, NEW, START_S)


# switching

@pytest.mark.parametrize("new_at_us, old_at_us", [(30.0, 50.0), (50.0, 30.0)])
def test_switch_waits_for_both_outputs(new_at_us, old_at_us):
    found = wta_study.switch_time(times(), move(new_at_us, old_at_us), NEW, OLD)
    assert found == pytest.approx(START_S + 50e-6)


def test_switch_at_exactly_1_2_and_0_3_v():
    waves = move(changes={NEW: wave(0.02, 1.2, 30), OLD: wave(1.5, 0.3, 30)})
    assert wta_study.switch_time(times(), waves, NEW, OLD) == pytest.approx(START_S + 30e-6)


@pytest.mark.parametrize("changes", [{NEW: wave(0.02, 1.199, 30)}, {OLD: wave(1.5, 0.301, 30)}])
def test_no_switch_just_past_either_level(changes):
    assert wta_study.switch_time(times(), move(changes=changes), NEW, OLD) is None


def test_switch_of_a_missing_output_raises():
    waves = move()
    del waves[OLD]
    with pytest.raises((KeyError, ValueError)):
        wta_study.switch_time(times(), waves, NEW, OLD)


@pytest.mark.parametrize("cut", [slice(0, POINTS - 1), slice(0, POINTS + 1)])
def test_switch_of_unequal_lengths_is_refused(cut):
    waves = {pixel: (values + [values[-1]])[cut] for pixel, values in move(30, 30).items()}
    with pytest.raises(ValueError):
        wta_study.switch_time(times(), waves, NEW, OLD)


# criteria

def study_row(**changes):
    row = {"candidate": "s24c90kp", "label": candidate("s24c90kp").label(), "element_pm_deg": 61.2,
           "element_pm_at": "ss_cold maximum 0.1 nA", "mirror_pm_deg": 58.0, "sink_ss_cold_v": 0.42,
           "mf_margin_v": 0.31, "settle_tt_s": 41e-6, "settle_slowest_s": 77e-6, "slowest": "ss_cold",
           "winner_v": 1.41, "loser_v": 0.05, "lag_s": 12e-6, "loser_out_ff_hot_v": 0.12, "sigma_pixel": 0.0191,
           "run_pass": 0.9994, "supply_ua": 61.5, "gate_area_um2": 68.3}
    row.update(changes)
    return row


def test_good_candidate_has_no_failures():
    assert wta_study.failures(study_row()) == []


@pytest.mark.parametrize("key, inside, past, label", [
    ("element_pm_deg", 45.0, 44.9, "element margin"),
    ("mirror_pm_deg", 45.0, 44.9, "mirror margin"),
    ("sink_ss_cold_v", 0.5, 0.501, "group net"),
    ("mf_margin_v", 0.15, 0.149, "M_F headroom"),
    ("settle_tt_s", 100e-6, 100.1e-6, "row 4 settling"),
    ("settle_slowest_s", 100e-6, 100.1e-6, "row 4 settling"),
    ("winner_v", 1.2, 1.199, "output levels"),
    ("loser_v", 0.3, 0.301, "output levels"),
    ("loser_out_ff_hot_v", 0.3, 0.301, "output levels"),
    ("run_pass", 0.99, 0.9899, "row 3 matching"),
])
def test_each_criterion_just_inside_and_just_past(key, inside, past, label):
    assert wta_study.failures(study_row(**{key: inside})) == []
    assert wta_study.failures(study_row(**{key: past})) == [label]


def test_loop_without_a_crossing_passes_the_element_margin():
    assert wta_study.failures(study_row(element_pm_deg=None)) == []


@pytest.mark.parametrize("key", ["settle_tt_s", "settle_slowest_s"])
def test_unsettled_row_fails(key):
    assert wta_study.failures(study_row(**{key: None})) == ["row 4 settling"]


def test_each_failure_is_named_once():
    row = study_row(settle_tt_s=None, settle_slowest_s=200e-6, winner_v=1.0, loser_v=0.5, element_pm_deg=-20.0)
    assert wta_study.failures(row) == ["element margin", "row 4 settling", "output levels"]


def test_row_without_a_figure_raises():
    row = study_row()
    del row["mf_margin_v"]
    with pytest.raises(KeyError):
        wta_study.failures(row)


# gate area

def test_gate_area_of_the_first_drawn_element():
    # M_S 12/8 and M_F 2/0.5
    assert wta_study.gate_area(wta_study.FIRST) == pytest.approx(97.0)


def test_gate_area_of_the_drawn_element_is_that_of_the_choice():
    assert wta_study.gate_area(wta_loop.DRAWN) == pytest.approx(wta_study.gate_area(candidate(wta_study.CHOSEN)))


def test_gate_area_with_a_group_clamp_by_hand():
    # M_S 24/2, M_F 2/0.5, capacitor 3.5/3.5, clamp 0.42/4, and a quarter of the group's 2/1 follower and 0.42/4 bias
    expected = 48 + 1 + 12.25 + 1.68 + (2 + 1.68) / 4
    assert wta_study.gate_area(candidate("s24c90k")) == pytest.approx(expected)


def test_mirror_gain_adds_six_output_devices():
    plain = Candidate("g1", ms=(24.0, 2.0))
    assert wta_study.gate_area(Candidate("g2", ms=(24.0, 2.0), gain=2)) - wta_study.gate_area(plain) == \
        pytest.approx(6 * 0.42 * 10)


def test_gate_area_with_a_clamp_in_every_element_by_hand():
    # M_S 24/2, M_F 2/0.5, capacitor 3.5/3.5, clamp 0.42/8, the element's own 4/0.5 follower and 0.42/4 bias
    expected = 48 + 1 + 12.25 + 3.36 + 2 + 1.68
    assert wta_study.gate_area(candidate("s24c90kp")) == pytest.approx(expected)


# matching

def test_larger_m_s_matches_better():
    small = wta_study.matching(Candidate("small", ms=(12.0, 2.0)), 25.0)
    large = wta_study.matching(Candidate("large", ms=(48.0, 2.0)), 25.0)
    assert large["sigma_pixel"] < small["sigma_pixel"]
    assert large["run_pass"] >= small["run_pass"]


def test_mirror_gain_two_takes_a_quarter_off_the_pair_variance():
    avt, _ = hand.ms_coefficients(hand.read_pelgrom())
    sigma_ms = hand.sigma_ms(avt, 25.0, 24.0 * 2.0)
    single = wta_study.matching(Candidate("g1", ms=(24.0, 2.0)), 25.0)["sigma_pixel"]
    double = wta_study.matching(Candidate("g2", ms=(24.0, 2.0), gain=2), 25.0)["sigma_pixel"]
    # half of the pair variance is in the output stack, which two stacks in parallel halve
    assert (double ** 2 - sigma_ms ** 2) / (single ** 2 - sigma_ms ** 2) == pytest.approx(0.75)


def test_matching_takes_the_larger_pair_sigma():
    _, hand_pair, mc_pair = hand.read_mirror()
    avt, _ = hand.ms_coefficients(hand.read_pelgrom())
    sigma_ms = hand.sigma_ms(avt, 25.0, 96.0)
    found = wta_study.matching(wta_study.FIRST, 25.0)["sigma_pixel"]
    assert found == pytest.approx(math.hypot(max(hand_pair, mc_pair), sigma_ms))


# output files

def write_outputs(folder, rows, header="time v(out0) v(out5) v(out10) v(out15)"):
    text = f" {header}\n" + "".join(" " + " ".join(f"{value:.8e}" if isinstance(value, float) else str(value)
                                                   for value in row) + "\n" for row in rows)
    (folder / "outputs.txt").write_text(text)
    return folder


def output_rows(changes=None):
    rows = [[0.0, 0.02, 0.02, 1.5, 0.02], [1e-6, 0.02, 0.02, 1.4, 0.3], [2e-6, 0.02, 0.02, 0.02, 1.5]]
    for (index, column), value in (changes or {}).items():
        rows[index][column] = value
    return rows


def test_outputs_are_read_by_pixel(tmp_path):
    found_times, waves = wta_study.outputs(write_outputs(tmp_path, output_rows()), PIXELS, 1.8)
    assert found_times == [0.0, 1e-6, 2e-6]
    assert sorted(waves) == list(PIXELS)
    assert waves[10] == [1.5, 1.4, 0.02] and waves[15] == [0.02, 0.3, 1.5]


@pytest.mark.parametrize("value", [1.8 + 0.11, -0.11])
def test_output_beyond_a_rail_is_refused(tmp_path, value):
    with pytest.raises(SimulationError, match="beyond the rails"):
        wta_study.outputs(write_outputs(tmp_path, output_rows({(1, 3): value})), PIXELS, 1.8)


@pytest.mark.parametrize("value", [1.8 + 0.09, -0.09])
def test_output_just_inside_a_rail_passes(tmp_path, value):
    _, waves = wta_study.outputs(write_outputs(tmp_path, output_rows({(1, 3): value})), PIXELS, 1.8)
    assert waves[10][1] == pytest.approx(value)


def test_missing_output_file_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        wta_study.outputs(tmp_path, PIXELS, 1.8)


@pytest.mark.parametrize("rows, header", [
    (output_rows({(1, 2): "0.0x2"}), "time v(out0) v(out5) v(out10) v(out15)"),
    (output_rows({(1, 2): "nan"}), "time v(out0) v(out5) v(out10) v(out15)"),
    ([row[:4] for row in output_rows()], "time v(out0) v(out5) v(out10)"),
    (output_rows()[:1], "time v(out0) v(out5) v(out10) v(out15)"),
    (output_rows(), "0 1 2 3 4"),
])
def test_garbled_output_file_is_refused(tmp_path, rows, header):
    with pytest.raises(SimulationError):
        wta_study.outputs(write_outputs(tmp_path, rows, header), PIXELS, 1.8)


# sizing table

def test_csv_line_puts_every_figure_under_its_column():
    line = wta_study.csv_line(study_row())
    rows = list(csv.reader([",".join(wta_study.COLUMNS), line]))
    assert len(rows[1]) == len(wta_study.COLUMNS)
    found = dict(zip(*rows))
    assert found["description"] == candidate("s24c90kp").label()
    assert (found["element_pm_deg"], found["element_pm_at"], found["mirror_pm_deg"]) == \
        ("61.2", "ss_cold maximum 0.1 nA", "58.0")
    assert (found["settle_tt_us"], found["settle_slowest_us"], found["slowest_corner"], found["lag_us"]) == \
        ("41.0", "77.0", "ss_cold", "12.0")
    assert (found["sigma_pixel_pct"], found["run_pass"], found["gate_area_um2"]) == ("1.91", "0.9994", "68")
    assert (found["fails"], found["chosen"]) == ("", "yes")


def test_csv_line_of_a_failing_candidate():
    row = study_row(candidate="drawn", label=wta_loop.DRAWN.label(), element_pm_deg=None, element_pm_at="--",
                    settle_tt_s=None, lag_s=None, mirror_pm_deg=40.0)
    found = dict(zip(wta_study.COLUMNS, next(csv.reader([wta_study.csv_line(row)]))))
    assert (found["element_pm_deg"], found["element_pm_at"], found["settle_tt_us"], found["lag_us"]) == \
        ("", "--", "unsettled", "unsettled")
    assert found["fails"] == "mirror margin; row 4 settling"
    assert found["chosen"] == "no"


# candidates

def test_candidates_have_one_name_each_and_hold_the_chosen():
    names = [candidate.name for candidate in wta_study.CANDIDATES]
    assert len(set(names)) == len(names)
    assert names.count(wta_study.CHOSEN) == 1
    assert wta_study.CANDIDATES[0] is wta_study.FIRST


def test_every_candidate_is_rebuilt_on_the_drawn_wiring():
    assert not [candidate.name for candidate in wta_study.CANDIDATES if candidate.drawn]
    assert wta_study.FIRST.ms == (12.0, 8.0) and not wta_study.FIRST.cap and not wta_study.FIRST.clamp


def test_chosen_candidate_is_what_was_drawn():
    chosen = candidate(wta_study.CHOSEN)
    assert replace(chosen, name=wta_loop.DRAWN.name, drawn=True) == wta_loop.DRAWN


def test_settle_bench_moves_the_step_from_pixel_10_to_15():
    bench = wta_study.settle_bench(wta_loop.DRAWN)
    assert bench.inputs[OLD] == wta_study.SETTLE_HIGH_A
    assert {current for pixel, current in bench.inputs.items() if pixel != OLD} == {wta_study.SETTLE_LOW_A}
    step = wta_study.SETTLE_HIGH_A - wta_study.SETTLE_LOW_A
    # a source from ground into pd lowers that pixel's photocurrent
    assert bench.extra[0].split()[:3] == [f"imove{OLD}", "0", f"pd{OLD}"]
    assert bench.extra[1].split()[:3] == [f"imove{NEW}", f"pd{NEW}", "0"]
    assert all(line.endswith(f"{step:g})") for line in bench.extra)
    assert NEW in bench.pixels() and OLD in bench.pixels()


# operating-point strategies

def test_operating_strategy_takes_the_first_way_that_converges(monkeypatch, tmp_path):
    tried = []

    def fake(folder, name, deck):
        tried.append(("rshunt" in deck, ".nodeset" in deck))
        if len(tried) < 3:
            raise SimulationError(f"attempt {len(tried)} failed")
        return "converged"

    monkeypatch.setattr(wta_study.wta_loop, "run_stepped", fake)
    monkeypatch.setattr(wta_study.wta_loop, "operating_point", lambda output, bench, vdd: {})
    bench = Bench(DRAWN, "centroid", wta_loop.inputs(1e-9), loads="output")
    strategy, output = wta_study.operating_strategy(bench, corners()["tt"], tmp_path)
    assert tried == [(True, True), (False, True), (True, False)]
    assert strategy == (False, True) and output == "converged"


def test_operating_strategy_fails_when_no_way_converges(monkeypatch, tmp_path):
    def fake(folder, name, deck):
        raise SimulationError("singular")

    monkeypatch.setattr(wta_study.wta_loop, "run_stepped", fake)
    bench = Bench(DRAWN, "centroid", wta_loop.inputs(1e-9), loads="output")
    with pytest.raises(SimulationError, match="no operating point"):
        wta_study.operating_strategy(bench, corners()["tt"], tmp_path)


def test_operating_strategy_leaves_diode_loads_alone(tmp_path):
    bench = Bench(DRAWN, "centroid", wta_loop.inputs(1e-9))
    assert wta_study.operating_strategy(bench, corners()["tt"], tmp_path) == ((True, False), None)


# the study's aggregation

def done(value):
    from concurrent.futures import Future
    future = Future()
    if isinstance(value, Exception):
        future.set_exception(value)
    else:
        future.set_result(value)
    return future


def fake_jobs(margins, settles, leak_v, settle_leak_v, failing=None):
    names = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    point = dict(sink_v=0.4, winner_a_v=1.0, loser_a_v=0.6, winner_d_v=1.3, supply_a=1e-5, ms_gm=2.6e-7, ms_id=1e-8,
                 unity_hz=1e5, dc_gain=100.0)
    loop = {("tt", "centroid", 1e-8): done(dict(point, phase_margin_deg=margins[0])),
            ("ff_cold", "maximum", 3.6e-8): done(dict(point, phase_margin_deg=margins[1]))}
    settle = {name: done(dict(settle_s=settles.get(name, 50e-6), winner_v=1.6,
                              loser_v=settle_leak_v if name == "ff_hot" else 0.01)) for name in names}
    if failing:
        settle[failing] = done(SimulationError("no convergence"))
    state = dict(sink_v=0.45, winner_d_v=0.9, loser_out_v=leak_v, supply_a=1.5e-5)
    return {"loop": loop, "settle": settle, "motion": done({"lag_s": 40e-6}), "ceiling": done(state),
            "leak": done(state), "supply": done(state),
            "mirror": {name: done([{"phase_margin_deg": 54.5}, {"phase_margin_deg": 60.0}]) for name in names}}


@pytest.mark.parametrize("margins", [(60.0, 49.0), (49.0, 60.0)])
def test_study_takes_the_least_margin_and_the_slowest_corner(margins):
    row = wta_study.study(DRAWN, fake_jobs(margins, {"ss_cold": 83e-6, "ff_cold": 70e-6}, 0.1, 0.2))
    assert row["element_pm_deg"] == 49.0
    assert row["element_pm_at"] == ("ff_cold maximum 36 nA" if margins[1] == 49.0 else "tt centroid 10 nA")
    assert row["slowest"] == "ss_cold" and row["settle_slowest_s"] == 83e-6
    assert row["mirror_pm_deg"] == 54.5 and row["errors"] == []


@pytest.mark.parametrize("leak_v, settle_leak_v", [(0.1, 0.2), (0.2, 0.1)])
def test_study_takes_the_higher_loser_at_ff_hot(leak_v, settle_leak_v):
    row = wta_study.study(DRAWN, fake_jobs((60.0, 50.0), {}, leak_v, settle_leak_v))
    assert row["loser_out_ff_hot_v"] == 0.2


def test_study_names_a_failed_run_and_keeps_the_candidate():
    row = wta_study.study(DRAWN, fake_jobs((60.0, 50.0), {}, 0.1, 0.2, failing="ss_cold"))
    assert len(row["errors"]) == 1 and "settle ss_cold" in row["errors"][0]
    assert "1 runs failed" in wta_study.failures(row)
    assert wta_study.csv_line(row).startswith("drawn,")
