import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import bias_reference as bias  # noqa: E402
from analysis.kit import SimulationError, corners, figures, header, run_deck  # noqa: E402

FIXTURES = Path(__file__).resolve().parent / "bias_reference"
OUTPUT = (FIXTURES / "tt.out").read_text()

# drawn sizes, as in cells/bias_reference.spice
DIODE_W_OVER_L = 8 / 4
SINK_W_OVER_L = 2 / (3 * 4)
REPLICA_W_UM = 8 * 10
CASCODE_W_UM = 1
FILTER_STRIPS = 4
FILTER_L_UM = 8.76
FILTER_W_UM = 0.35

BOLTZMANN_OVER_Q = 8.617e-5


def values(**changes):
    result = figures(OUTPUT, bias.NAMES)
    result.update(changes)
    return result


# parsing

def test_output_gives_every_figure():
    read = figures(OUTPUT, bias.NAMES)
    assert read["vcasc_v"] == pytest.approx(0.82431)
    assert read["supply_a"] == pytest.approx(2.97412e-7)


def test_missing_figure_is_refused():
    with pytest.raises(SimulationError, match="replica_pd_v"):
        figures(OUTPUT.replace("replica_pd_v = 0.371099\n", ""), bias.NAMES)


def test_garbled_figure_is_refused():
    with pytest.raises(SimulationError, match="not a number"):
        figures(OUTPUT.replace("= 0.446359", "= v(pd0)"), bias.NAMES)


def test_nan_figure_is_refused():
    with pytest.raises(SimulationError, match="non-finite"):
        figures(OUTPUT.replace("= 2.97412E-07", "= nan"), bias.NAMES)


# limits

def test_pd_just_inside_and_past_the_lower_bound():
    assert bias.problems(values(pd_v_2=0.2001)) == []
    assert "below" in bias.problems(values(pd_v_2=0.1999))[0]


def test_pd_just_inside_and_past_the_upper_bound():
    assert bias.problems(values(pd_v_0=0.4999)) == []
    assert "above" in bias.problems(values(pd_v_0=0.5001))[0]


def test_pd_at_100_na_is_reported_but_not_judged():
    assert bias.problems(values(pd_v_3=0.15)) == []


def test_supply_just_inside_and_past_its_limit():
    assert bias.problems(values(supply_a=0.4999e-6)) == []
    assert "draws" in bias.problems(values(supply_a=0.5001e-6))[0]


def test_nan_supply_is_a_problem():
    assert "draws" in bias.problems(values(supply_a=math.nan))[0]


@pytest.mark.parametrize("key", ["starve_p_a", "starve_n_a"])
def test_starved_current_just_inside_its_window(key):
    assert bias.problems(values(**{key: 75.1e-9})) == []
    assert bias.problems(values(**{key: 129.9e-9})) == []


@pytest.mark.parametrize("key", ["starve_p_a", "starve_n_a"])
@pytest.mark.parametrize("current", [74.9e-9, 130.1e-9, math.nan])
def test_starved_current_past_its_window(key, current):
    (problem,) = bias.problems(values(**{key: current}))
    assert "outside 75 nA to 130 nA" in problem


def test_nan_pd_is_refused():
    with pytest.raises(ValueError, match="pd is nan"):
        bias.problems(values(pd_v_1=math.nan))


# worst corners

def test_extremes_pick_the_right_corner_in_either_order():
    low = values(pd_v_2=0.25, pd_v_0=0.40, supply_a=0.30e-6)
    high = values(pd_v_2=0.30, pd_v_0=0.45, supply_a=0.35e-6)
    for results in ({"a": low, "b": high}, {"b": high, "a": low}):
        worst = bias.extremes(results)
        assert worst["pd_low"] == ("a", 0.25)
        assert worst["pd_high"] == ("b", 0.45)
        assert worst["supply"] == ("b", 0.35e-6)


def test_extremes_of_no_corner_are_refused():
    with pytest.raises(ValueError, match="no corner"):
        bias.extremes({})


def test_extremes_refuse_a_nan_supply():
    with pytest.raises(ValueError, match="supply"):
        bias.extremes({"a": values(supply_a=math.nan)})


# table

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    bias.write_table([bias.row("tt", values())], path)
    (read,) = bias.read_table(path)
    assert read["corner"] == "tt"
    assert read["supply_ua"] == pytest.approx(0.29741, rel=1e-3)
    assert read["filter_kohm"] == pytest.approx(257.5, rel=1e-3)
    assert read["pd_0p1na_v"] == pytest.approx(0.4464, rel=1e-3)


def test_table_fixture_reads():
    rows = bias.read_table(FIXTURES / "table.csv")
    assert [entry["corner"] for entry in rows] == ["tt", "ss_cold"]


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        bias.read_table(tmp_path / "none.csv")


def test_table_without_banner_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("\n".join((FIXTURES / "table.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="does not start"):
        bias.read_table(path)


def test_table_with_a_word_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text((FIXTURES / "table.csv").read_text().replace("257.5", "high"))
    with pytest.raises(ValueError, match="not a number"):
        bias.read_table(path)


def test_table_with_nan_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text((FIXTURES / "table.csv").read_text().replace("257.5", "nan"))
    with pytest.raises(ValueError, match="nan"):
        bias.read_table(path)


def test_table_with_a_missing_column_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text((FIXTURES / "table.csv").read_text().replace(",pd_100na_v", ""))
    with pytest.raises(ValueError, match="columns"):
        bias.read_table(path)


def test_committed_table_holds_every_corner_within_its_limits():
    rows = bias.read_table(bias.CSV)
    assert {entry["corner"] for entry in rows} == set(corners())
    for entry in rows:
        signal = (entry["pd_0p1na_v"], entry["pd_1na_v"], entry["pd_10na_v"])
        assert min(signal) >= bias.PD_MIN_V, entry
        assert max(signal) <= bias.PD_MAX_V, entry
        assert entry["supply_ua"] <= bias.SUPPLY_MAX_A * 1e6, entry
        for column in ("starve_p_na", "starve_n_na"):
            assert bias.STARVE_MIN_A * 1e9 <= entry[column] <= bias.STARVE_MAX_A * 1e9, entry


# missing netlists

def test_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        bias.main(["--cell", str(tmp_path / "none.spice"), "--csv", str(tmp_path / "out.csv")])
    assert not (tmp_path / "out.csv").exists()


def test_missing_netlist_stops_a_simulation(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        bias.simulate(corners()["tt"], tmp_path / "none.spice", bias.MIRROR, tmp_path)


# hand comparisons on the extracted cell at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    for path in (bias.CELL, bias.MIRROR):
        assert path.is_file(), f"{path} is missing (make extracted writes it)"
    return bias.simulate(corners()["tt"], bias.CELL, bias.MIRROR, tmp_path_factory.mktemp("bias"))


def test_vsp_branch_follows_the_sink_ratio(typical):
    # 1.5 uA times (2/12) over (8/4): 0.125 uA in the vsp diode and in its copy
    expected = bias.REFERENCE_A * SINK_W_OVER_L / DIODE_W_OVER_L
    assert typical["starve_p_a"] == pytest.approx(expected, rel=0.3)


def test_vsn_branch_copies_the_vsp_branch(typical):
    # two 1:1 steps of 0.42/4 devices (pfet copy on vsp, nfet diode and its copy on vsn)
    expected = bias.REFERENCE_A * SINK_W_OVER_L / DIODE_W_OVER_L
    assert typical["starve_n_a"] == pytest.approx(expected, rel=0.3)
    assert typical["starve_n_a"] == pytest.approx(typical["starve_p_a"], rel=0.1)


def test_group_sink_copies_the_reference(typical):
    # an 8/4 device on vbn is the diode itself, 1:1
    assert typical["sink_a"] == pytest.approx(bias.REFERENCE_A, rel=0.1)


def test_supply_is_three_starved_branches(typical):
    # vsp branch, vsn branch and replica branch, each 0.125 uA by the ratios
    expected = 3 * bias.REFERENCE_A * SINK_W_OVER_L / DIODE_W_OVER_L
    assert typical["supply_a"] == pytest.approx(expected, rel=0.3)
    # and each a 1:1 copy of the vsp diode, as the bench's own pfet on vsp is
    assert typical["supply_a"] == pytest.approx(3 * typical["starve_p_a"], rel=0.05)


def test_filter_resistance_follows_the_sheet_resistance(typical):
    # 2 kOhm per square over the model's narrowed body (0.056 um of etch and 0.0228 um of crowding below 0.69 um)
    sheet = 2000.0
    length = FILTER_L_UM - 0.0592
    width = FILTER_W_UM - 0.056 - 0.0672 * (0.69 - FILTER_W_UM)
    expected = FILTER_STRIPS * sheet * length / width
    assert typical["filter_ohm"] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("index", [0, 2])
def test_pd_follows_the_replica_in_weak_inversion(typical, index):
    # with gate and body held, a source in weak inversion moves by kT/q per e-fold of current density,
    # so pd = rp + kT/q ln(J_replica / J_cascode); a swapped sense or a factor of 2 is off by 60 mV or more
    thermal = BOLTZMANN_OVER_Q * (corners()["tt"]["temp"] + 273.15)
    replica = typical["starve_p_a"] / REPLICA_W_UM
    cascode = bias.PHOTOCURRENTS[index] / CASCODE_W_UM
    expected = typical["replica_pd_v"] + thermal * math.log(replica / cascode)
    assert typical[bias.PD_NAMES[index]] == pytest.approx(expected, abs=0.025)


def lone_devices_deck(branch_a):
    # each bias from schematic devices alone: the diode at the reference, the rest at a third of the supply
    corner = corners()["tt"]
    lines = header(corner, "bias_reference lone devices") + [
        f"vdd vdd 0 {corner['vdd']}",
        f"iref vdd vbn {bias.REFERENCE_A:g}",
        "xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4",
        f"ip vsp 0 {branch_a:g}",
        "xp vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4",
        f"in vdd vsn {branch_a:g}",
        "xn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4",
        f"ir vdd vcasc {branch_a:g}",
        "xr vcasc vcasc rp 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=8",
        "xf2 rp vcasc f5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=11",
        "xf1 f5 vcasc f4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=11",
        "xf0 f4 vcasc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=11",
        ".control", "op"]
    for name, node in (("vbn_v", "vbn"), ("vsp_v", "vsp"), ("vsn_v", "vsn"), ("vcasc_v", "vcasc"),
                       ("replica_pd_v", "rp")):
        lines.append(f'echo "{name} = $&v({node})"')
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.mark.parametrize("name, tolerance", [("vbn_v", 0.005), ("vsp_v", 0.01), ("vsn_v", 0.01),
                                             ("vcasc_v", 0.01), ("replica_pd_v", 0.01)])
def test_bias_voltages_agree_with_lone_devices(typical, tmp_path, name, tolerance):
    # the filter carries no current, and the three branches are 1:1 copies of the vsp diode
    # a factor of 2 in a branch current moves its voltage by 39 mV or more, the 2/1 diode moved vbn by 41 mV
    output = run_deck(tmp_path, "lone.sp", lone_devices_deck(typical["supply_a"] / 3))
    lone = figures(output, ["vbn_v", "vsp_v", "vsn_v", "vcasc_v", "replica_pd_v"])
    assert typical[name] == pytest.approx(lone[name], abs=tolerance)
