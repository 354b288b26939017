import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

# the suite can be started from any directory, so the repository root goes on the path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import hand  # noqa: E402

CASES = Path(__file__).resolve().parent / "hand"
PELGROM = CASES / "pelgrom.csv"
SCHEMATIC = CASES / "wta_element.spice"
SIZING = CASES / "mirror_sizing.csv"


def write_variant(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    return target


# equation 4

@pytest.mark.parametrize("n, k", [(4, 2), (10, 2), (6, 3), (12, 3), (12, 4), (12, 6), (15, 5), (20, 5), (30, 5)])
def test_equation4_matches_enumeration(n, k):
    assert hand.equation4(n, k) == hand.enumerated_probability(n, k)


def test_equation4_stated_values():
    assert hand.equation4(20, 5) == Fraction(16, 1024)
    assert float(hand.equation4(20, 5)) == 0.015625
    assert round(100 * (1 - float(hand.equation4(21, 5))), 1) == 98.7


def test_smallest_case_by_hand():
    # groups {0, 2} and {1, 3}: (0, 1), (2, 1) and (2, 3) are adjacent, (0, 3) is not
    assert hand.enumerate_patterns(4, 2) == (3, 4)


def test_unequal_groups_differ_from_equation4():
    assert hand.enumerate_patterns(21, 5) == (17, 1280)
    difference = hand.enumerated_probability(21, 5) - hand.equation4(21, 5)
    assert float(difference) == pytest.approx(17 / 1280 - 17 / 4.2 ** 5, rel=1e-12)
    assert difference > 0


@pytest.mark.parametrize("n, k, name", [
    (20, 1, "k"), (20, 0, "k"), (4, 5, "k"), (20.0, 5, "n"), (20, 5.0, "k"),
    (20, 2.5, "k"), ("20", 5, "n"), (20, True, "k"), (None, 5, "n"),
])
def test_invalid_groups_raise(n, k, name):
    with pytest.raises(ValueError, match=rf"^{name} "):
        hand.equation4(n, k)
    with pytest.raises(ValueError, match=rf"^{name} "):
        hand.enumerate_patterns(n, k)


def test_numpy_integers_accepted():
    assert hand.equation4(np.int64(20), np.int32(5)) == Fraction(1, 64)


@pytest.mark.parametrize("winners, expected", [
    ((3, 4, 5), True), ((5, 4, 3), True), ((4, 3, 5), True),
    ((2, 4, 5), False), ((5, 4, 2), False),
    ((3, 5, 7), False), ((7, 5, 3), False),
    ((4, 4, 6), False), ((6, 4, 4), False),
])
def test_adjacent_in_both_orders(winners, expected):
    assert hand.adjacent(winners) is expected


# range distribution

def test_range_percentile_near_architecture():
    assert abs(hand.range_percentile() - hand.ARCHITECTURE_RANGE_P99) < 0.1


def test_range_percentile_against_studentized_range():
    expected = stats.studentized_range.ppf(0.99, 20, np.inf)
    assert hand.range_percentile(0.99, 20) == pytest.approx(expected, abs=1e-6)


def test_range_of_two_by_hand():
    # the range of two standard normals is |N(0, 2)|
    for width in (0.5, 1.0, 3.0):
        assert hand.range_cdf(width, 2) == pytest.approx(2 * stats.norm.cdf(width / math.sqrt(2)) - 1, abs=1e-9)


def test_sample_pass_against_monte_carlo():
    sigma, margin, trials = 0.03, 0.144, 200_000
    gains = np.random.default_rng(7).normal(0.0, sigma, size=(trials, 20))
    observed = np.mean(np.ptp(gains, axis=1) < margin)
    expected = hand.sample_pass_probability(sigma, margin)
    assert abs(observed - expected) < 3 * math.sqrt(expected * (1 - expected) / trials) + 1e-4


def test_sample_pass_rejects_zero_sigma():
    with pytest.raises(ValueError, match="sigma"):
        hand.sample_pass_probability(0.0, 0.14)


def test_run_pass_by_hand():
    for sample in (0.95, 0.99):
        expected = sum(math.comb(40, passed) * sample ** passed * (1 - sample) ** (40 - passed)
                       for passed in range(38, 41))
        assert hand.run_pass_probability(sample) == pytest.approx(expected, rel=1e-12)
    assert round(hand.run_pass_probability(0.95), 2) == 0.68


def test_matching_budget():
    margin = hand.matching_margin(28.0)
    assert margin == pytest.approx(math.log(1.2) - 28.0 * 0.3e-3 - 0.03, rel=1e-12)
    sigma_total = margin / hand.range_percentile()
    assert sigma_total == pytest.approx(0.025, abs=0.001)
    assert hand.sample_pass_probability(sigma_total, margin) == pytest.approx(0.99, abs=1e-9)


# M_S sizing

def test_sigma_ms_by_hand():
    assert hand.sigma_ms(4.75, 28.0, 10 * 10) == pytest.approx(28 * 4.75e-3 / math.sqrt(200), rel=1e-12)
    assert round(100 * hand.sigma_ms(4.75, 28.0, 100), 2) == 0.94


def test_ms_budget_limit():
    avt, gm_id, sigma_total = 4.75, 28.0, 0.025
    area = hand.min_ms_area(avt, gm_id, sigma_total)
    at_limit = hand.sigma_ms(avt, gm_id, area)
    assert hand.mirror_left(sigma_total, at_limit) == pytest.approx(hand.MIRROR_ALLOWANCE, rel=1e-9)

    inside = hand.sigma_ms(avt, gm_id, 1.01 * area)
    outside = hand.sigma_ms(avt, gm_id, 0.99 * area)
    assert hand.ms_within_budget(inside, sigma_total)
    assert not hand.ms_within_budget(outside, sigma_total)
    assert hand.mirror_left(sigma_total, inside) > hand.MIRROR_ALLOWANCE > hand.mirror_left(sigma_total, outside)


def test_ms_area_needs_room_left():
    with pytest.raises(ValueError, match="mirror allowance"):
        hand.min_ms_area(4.75, 28.0, 0.02, mirror=0.02)
    assert hand.mirror_left(0.025, 0.025) is None


# inputs

def test_pelgrom_fixture():
    table = hand.read_pelgrom(PELGROM)
    assert set(table) == {"nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"}
    assert hand.ms_coefficients(table) == (4.75, 28.0)


def test_missing_pelgrom_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        hand.read_pelgrom(tmp_path / "pelgrom.csv")


@pytest.mark.parametrize("old, new, message", [
    ("nfet_01v8,4.75,0.53,3.4,28.0,40", "nfet_01v8,4.75,0.53,3.4,28.0", "fields"),
    ("nfet_01v8,4.75,0.53,3.4,28.0,40", "nfet_01v8,4.75,0.53,3.4,28.0,40,1", "fields"),
    ("nfet_01v8,4.75,", "nfet_01v8,four,", "not a number"),
    ("nfet_01v8,4.75,", "nfet_01v8,,", "not a number"),
    ("nfet_01v8,4.75,", "nfet_01v8,nan,", "not finite"),
    ("pfet_01v8,6.9,", "pfet_01v8,NaN,", "not finite"),
    ("gm_id_10na_per_v,", "gm_id,", "header lacks"),
    ("pfet_01v8_lvt,", "nfet_01v8,", "twice"),
])
def test_garbled_pelgrom_raises(tmp_path, old, new, message):
    path = write_variant(PELGROM, tmp_path / "pelgrom.csv", old, new)
    with pytest.raises(ValueError, match=message):
        hand.read_pelgrom(path)


def test_missing_device_row_raises(tmp_path):
    path = write_variant(PELGROM, tmp_path / "pelgrom.csv", "nfet_01v8,4.75,0.53,3.4,28.0,40\n", "")
    table = hand.read_pelgrom(path)
    with pytest.raises(ValueError, match="no row for nfet_01v8"):
        hand.ms_coefficients(table)


@pytest.mark.parametrize("old, new, message", [
    ("nfet_01v8,4.75,", "nfet_01v8,0.00475,", "avt_mv_um"),
    ("3.4,28.0,", "3.4,0.028,", "gm_id"),
])
def test_unit_slip_raises(tmp_path, old, new, message):
    path = write_variant(PELGROM, tmp_path / "pelgrom.csv", old, new)
    with pytest.raises(ValueError, match=message):
        hand.ms_coefficients(hand.read_pelgrom(path))


def test_empty_pelgrom_raises(tmp_path):
    path = tmp_path / "pelgrom.csv"
    path.write_text("# written by analysis/mismatch.py\n")
    with pytest.raises(ValueError, match="no header"):
        hand.read_pelgrom(path)


FIRST = "XMS0 a sink VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10"
SECOND = "XMS1 a sink VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10"


def test_schematic_fixture():
    size = hand.read_ms_size(SCHEMATIC)
    assert size == (10.0, 10.0, 2)
    assert size.area == 100.0


@pytest.mark.parametrize("old, new, size", [
    (SECOND, SECOND.replace("w=5 l=10", "w=5 l=10 m=2"), (15.0, 10.0, 3)),
    (SECOND, SECOND.replace("w=5 l=10", "W=7 L=10 nf=2"), (12.0, 10.0, 2)),
    (SECOND, SECOND.replace("w=5 l=10", "l=10\n+ w=3.5 mult=1 m=1"), (8.5, 10.0, 2)),
    (SECOND, SECOND.replace("XMS1 a sink VSS", "XMS1 VSS sink a"), (10.0, 10.0, 2)),
    (SECOND, SECOND.replace("XMS1 a sink VSS VSS", "xms1 A SINK vss vss"), (10.0, 10.0, 2)),
    (SECOND + "\n", "", (5.0, 10.0, 1)),
    (SECOND, SECOND + "\nXMS2 VSS sink a VSS sky130_fd_pr__nfet_01v8 w=2 l=10", (12.0, 10.0, 3)),
])
def test_schematic_variants(tmp_path, old, new, size):
    path = write_variant(SCHEMATIC, tmp_path / "wta_element.spice", old, new)
    assert hand.read_ms_size(path) == size


@pytest.mark.parametrize("old, new", [
    (SECOND, SECOND.replace("XMS1 a sink", "XMS1 a a")),
    (SECOND, SECOND.replace("XMS1 a sink VSS", "XMS1 d sink VSS")),
    (SECOND, SECOND.replace("XMS1 a sink VSS", "XMS1 a sink sink")),
])
def test_devices_off_a_sink_and_vss_are_not_fingers(tmp_path, old, new):
    path = write_variant(SCHEMATIC, tmp_path / "wta_element.spice", old, new)
    assert hand.read_ms_size(path) == (5.0, 10.0, 1)


@pytest.mark.parametrize("old, new, message", [
    (FIRST + "\n" + SECOND + "\n", "", "no M_S"),
    (FIRST + "\n" + SECOND, "* " + FIRST + "\n* " + SECOND, "no M_S"),
    (".subckt wta_element", ".subckt wta_other", "no .subckt wta_element"),
    (SECOND, SECOND.replace("w=5 l=10", "l=10"), "XMS1 has no w="),
    (SECOND, SECOND.replace("w=5 l=10", "w=5"), "XMS1 has no l="),
    (SECOND, SECOND.replace("w=5 l=10", "w=5e-6 l=10e-6"), "metres"),
    (SECOND, SECOND.replace("w=5 l=10", "w=5u l=10u"), "not a plain number"),
    (SECOND, SECOND.replace("w=5 l=10", "w={wm} l=10"), "not a plain number"),
    (SECOND, SECOND.replace("w=5 l=10", "w=5 l=10 m=0"), "positive"),
    (SECOND, SECOND.replace("w=5 l=10", "w=5 l=10 m=1.5"), "whole number"),
    (SECOND, SECOND.replace("w=5 l=10", "w=5 l=10 mult=2 m=1"), "disagree"),
    (SECOND, SECOND.replace("w=5 l=10", "w=5 l=10 w=12"), "twice"),
    (SECOND, SECOND.replace("nfet_01v8", "pfet_01v8"), "XMS1 is sky130_fd_pr__pfet_01v8, expected a nfet_01v8"),
])
def test_bad_schematic_raises(tmp_path, old, new, message):
    path = write_variant(SCHEMATIC, tmp_path / "wta_element.spice", old, new)
    with pytest.raises(ValueError, match=message):
        hand.read_ms_size(path)


@pytest.mark.parametrize("line", [FIRST, SECOND])
@pytest.mark.parametrize("length", ["l=10.01", "l=9.99"])
def test_fingers_of_unequal_length_raise(tmp_path, line, length):
    path = write_variant(SCHEMATIC, tmp_path / "wta_element.spice", line, line.replace("l=10", length))
    with pytest.raises(ValueError, match="differ in length"):
        hand.read_ms_size(path)


def test_finger_outside_subckt_raises(tmp_path):
    text = SCHEMATIC.read_text().replace(FIRST + "\n", "").replace(SECOND + "\n", "")
    path = tmp_path / "wta_element.spice"
    path.write_text(text + FIRST + "\n" + SECOND + "\n")
    with pytest.raises(ValueError, match="no M_S"):
        hand.read_ms_size(path)


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        hand.read_ms_size(tmp_path / "wta_element.spice")


# command line

def parse_report(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name] = value
    return values


def test_report_values(capsys):
    assert hand.main(["--pelgrom", str(PELGROM), "--schematic", str(SCHEMATIC), "--sizing", str(SIZING)]) == 0
    values = parse_report(capsys.readouterr().out)
    assert float(values["n20_k5.p_equation4"]) == 0.015625
    assert values["n20_k5.patterns"] == "16/1024"
    assert values["n21_k5.reject_equation4_pct"] == "98.699"
    assert values["n21_k5.reject_paper_pct"] == "98.5"
    assert values["n21_k5.patterns"] == "17/1280"
    assert values["sigma_ms_pct"] == "0.940"
    assert values["ms_within_budget"] == "true"
    assert abs(float(values["range_p99_20"]) - 5.65) < 0.1
    # the larger of the two mirror sigmas, 1.352 %, beside M_S's 0.940 %
    assert values["mirror_candidate"] == "large"
    assert float(values["sigma_pixel_pct"]) == pytest.approx(math.hypot(1.352, 0.940), abs=1e-3)
    assert values["mirror_within_allowance"] == "true"


@pytest.mark.parametrize("broken", ["pelgrom", "schematic", "sizing"])
def test_missing_input_prints_nothing(tmp_path, capsys, broken):
    arguments = {"pelgrom": PELGROM, "schematic": SCHEMATIC, "sizing": SIZING}
    arguments[broken] = tmp_path / "absent"
    code = hand.main(["--pelgrom", str(arguments["pelgrom"]), "--schematic", str(arguments["schematic"]),
                      "--sizing", str(arguments["sizing"])])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "missing" in captured.err


def test_command_line_exit_status(tmp_path):
    garbled = write_variant(PELGROM, tmp_path / "pelgrom.csv", "nfet_01v8,4.75,", "nfet_01v8,nan,")
    result = subprocess.run(
        [sys.executable, str(ROOT / "analysis" / "hand.py"), "--pelgrom", str(garbled), "--schematic", str(SCHEMATIC)],
        capture_output=True, text=True, cwd=tmp_path, timeout=120,
    )
    assert result.returncode != 0
    assert "not finite" in result.stderr
    assert result.stdout == ""


# chosen input mirror

def sizing_variant(tmp_path, old, new):
    return write_variant(SIZING, tmp_path / "mirror_sizing.csv", old, new)


def test_read_mirror_takes_the_chosen_row():
    assert hand.read_mirror(SIZING) == ("large", pytest.approx(0.01352), pytest.approx(0.0128))


@pytest.mark.parametrize("old, new, message", [
    ("1.280,yes", "1.280,no", "0 candidates"),
    ("2.015,no", "2.015,yes", "2 candidates"),
    ("1.352,1.280", "1.352,n/a", "not a plain number"),
    ("1.352,1.280", "50.1,1.280", "not a percentage"),
    ("1.352,1.280", "1.352,0.09", "not a percentage"),
    (",chosen", ",picked", "header lacks chosen"),
])
def test_read_mirror_refuses_bad_tables(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        hand.read_mirror(sizing_variant(tmp_path, old, new))


@pytest.mark.parametrize("value", ["50.0", "0.1"])
def test_read_mirror_accepts_the_limits(tmp_path, value):
    assert hand.read_mirror(sizing_variant(tmp_path, "1.352,1.280", f"{value},1.280"))[1] == pytest.approx(
        float(value) / 100)


def test_read_mirror_refuses_an_empty_table(tmp_path):
    path = tmp_path / "mirror_sizing.csv"
    path.write_text("# nothing\n")
    with pytest.raises(ValueError, match="header lacks"):
        hand.read_mirror(path)
