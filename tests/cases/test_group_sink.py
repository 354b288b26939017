import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import bias_reference, group_sink, hand, kit  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "group_sink.spice"


def printed(**changes):
    values = {"vbn_v": 0.6004, "self_ratio": 1.0}
    for index, level in enumerate(group_sink.LEVELS_MV):
        values[f"ratio_{level}"] = 0.93 + 0.005 * index
        values[f"gds_{level}"] = 1.3e-7
        values[f"gm_{level}"] = 2.8e-5
    values.update(changes)
    return "Circuit: group_sink\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def parsed(**changes):
    return kit.figures(printed(**changes), group_sink.corner_names())


TABLE = f"""{group_sink.BANNER}
figure,corner,value,unit
gm_id,tt,18.80,1/V at 375 mV
mc_sigma_pct,tt_mm,1.987,at 375 mV over 40 seeds
"""


# parsing

def test_parse_reads_every_figure():
    assert parsed()["ratio_500"] == pytest.approx(0.98)


def test_parse_refuses_a_missing_figure():
    text = printed().replace("gds_375 = 1.3e-07\n", "")
    with pytest.raises(kit.SimulationError, match="gds_375"):
        kit.figures(text, group_sink.corner_names())


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(kit.SimulationError, match="not a number"):
        parsed(self_ratio="i(vself)")


def test_parse_refuses_nan():
    with pytest.raises(kit.SimulationError, match="non-finite"):
        parsed(ratio_300="nan")


# least and greatest sink

def test_sink_range_rising_with_the_group_net():
    (least_mv, least), (greatest_mv, greatest) = group_sink.sink_range(parsed())
    assert (least_mv, greatest_mv) == (250, 500)
    assert (least, greatest) == pytest.approx((0.93, 0.98))


def test_sink_range_falling_with_the_group_net():
    (least_mv, least), (greatest_mv, greatest) = group_sink.sink_range(parsed(ratio_250=0.99, ratio_500=0.90))
    assert (least_mv, greatest_mv) == (500, 250)
    assert (least, greatest) == pytest.approx((0.90, 0.99))


@pytest.mark.parametrize("bad", [0.0, -0.95, float("nan")])
def test_sink_range_refuses_a_ratio_that_is_not_a_current(bad):
    values = parsed()
    values["ratio_400"] = bad
    with pytest.raises(ValueError, match="400 mV"):
        group_sink.sink_range(values)


def test_slopes_take_the_chord_over_the_range():
    chord, simpson = group_sink.slopes(parsed())
    assert chord == pytest.approx(1.5e-6 * 0.05 / 0.25)
    assert simpson == pytest.approx(1.3e-7)


@pytest.mark.parametrize("bad", [0.0, float("nan")])
def test_slopes_refuse_a_gds_that_is_not_positive(bad):
    values = parsed()
    values["gds_375"] = bad
    with pytest.raises(ValueError, match="gds"):
        group_sink.slopes(values)


# mismatch spread

def test_spread_gives_sigma_and_range():
    mean, sigma, least, greatest = group_sink.spread([0.9, 1.1, 1.0])
    assert (mean, sigma, least, greatest) == pytest.approx((1.0, 0.1, 0.9, 1.1))


def test_spread_picks_the_range_in_either_order():
    assert group_sink.spread([1.1, 0.9, 1.0])[2:] == pytest.approx((0.9, 1.1))


def test_spread_refuses_identical_samples():
    with pytest.raises(ValueError, match="no mismatch"):
        group_sink.spread([0.96] * 40)


def test_spread_refuses_too_few_samples():
    with pytest.raises(ValueError, match="three or more"):
        group_sink.spread([0.9, 1.0])


def test_spread_refuses_nan():
    with pytest.raises(ValueError, match="not finite"):
        group_sink.spread([0.9, float("nan"), 1.0])


# self ratio limit

@pytest.mark.parametrize("ratio", [0.9901, 1.0099])
def test_self_ratio_just_inside_its_limit(ratio):
    assert group_sink.problems("tt", parsed(self_ratio=ratio)) == []


@pytest.mark.parametrize("ratio", [0.9899, 1.0101, float("nan")])
def test_self_ratio_past_its_limit(ratio):
    values = parsed()
    values["self_ratio"] = ratio
    assert "diode's drain voltage" in group_sink.problems("tt", values)[0]


# committed table

def test_read_table(tmp_path):
    path = tmp_path / "group_sink.csv"
    path.write_text(TABLE)
    assert group_sink.read_table(path)[("mc_sigma_pct", "tt_mm")] == pytest.approx(1.987)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        group_sink.read_table(tmp_path / "none.csv")


def test_read_table_refuses_a_file_without_its_banner(tmp_path):
    path = tmp_path / "group_sink.csv"
    path.write_text(TABLE.split("\n", 1)[1])
    with pytest.raises(ValueError, match="does not start"):
        group_sink.read_table(path)


@pytest.mark.parametrize("value, message", [("x", "not a number"), ("nan", "not finite"), ("1,2", "fields")])
def test_read_table_refuses_a_bad_value(tmp_path, value, message):
    path = tmp_path / "group_sink.csv"
    path.write_text(TABLE.replace("18.80", value))
    with pytest.raises(ValueError, match=message):
        group_sink.read_table(path)


def test_missing_netlist_stops_the_study(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        group_sink.main(["--netlist", str(tmp_path / "none.spice")])


# hand comparisons

SIZE = re.compile(r"sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+)")


def drawn_size():
    found = SIZE.search((ROOT / "cells" / "group_sink.spice").read_text())
    return float(found[1]), float(found[2])


def test_bench_diode_is_the_drawn_device():
    bench = SIZE.search("\n".join(group_sink.bench_lines(NETLIST)))
    assert (float(bench[1]), float(bench[2])) == drawn_size()


def test_committed_spread_agrees_with_pelgrom():
    # sigma of the ratio = gm/ID * A_VT / sqrt(W L), with the measured pair coefficient of nfet_01v8
    table = group_sink.read_table()
    width, length = drawn_size()
    coefficient_mv_um = hand.read_pelgrom()["nfet_01v8"]["avt_mv_um"]
    expected_pct = 100 * table[("gm_id", "tt")] * 1e-3 * coefficient_mv_um / math.sqrt(width * length)
    ratio = table[("mc_sigma_pct", "tt_mm")] / expected_pct
    assert 0.7 < ratio < 1.4


def test_committed_vbn_agrees_with_bias_reference():
    # the bench diode and the drawn diode are the same device at the same current, and the filter carries none
    table = group_sink.read_table()
    rows = bias_reference.read_table()
    assert {entry["corner"] for entry in rows} == set(kit.corners())
    for entry in rows:
        assert table[("vbn", entry["corner"])] == pytest.approx(entry["vbn_v"], abs=0.002), entry["corner"]


@pytest.fixture(scope="module")
def extracted_tt(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing (make test builds it)")
    return group_sink.run_corner(kit.corners()["tt"], NETLIST, tmp_path_factory.mktemp("group_sink"))


def test_sink_equals_the_diode_at_its_own_drain_voltage(extracted_tt):
    # same device at the same gate and drain voltage, so the ratio is 1
    assert extracted_tt["self_ratio"] == pytest.approx(1.0, abs=0.02)


def test_sink_slope_agrees_with_the_device_gds(extracted_tt):
    # the current change over 0.25 V to 0.5 V is the integral of gds, taken at three points by Simpson's rule
    chord, simpson = group_sink.slopes(extracted_tt)
    assert chord == pytest.approx(simpson, rel=0.2)
