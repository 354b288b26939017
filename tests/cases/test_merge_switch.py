import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, merge_switch  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "merge_switch.spice"
I = merge_switch.SINK_A


def printed(**changes):
    values = {f"ron_{level}": 12.0 + level / 100 for level in merge_switch.LEVELS_MV}
    values.update({"leak_sa_up": -0.41, "leak_sb_up": 0.32, "leak_sb_down": -0.33, "leak_sa_down": 0.40})
    values.update(changes)
    return "Circuit: merge_switch\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def parsed(**changes):
    return kit.figures(printed(**changes), merge_switch.corner_names())


def row(**changes):
    result = merge_switch.summary(parsed())
    result.update(changes)
    return result


# parsing

def test_parse_reads_every_figure():
    assert parsed()["ron_500"] == pytest.approx(17.0)


def test_parse_refuses_a_missing_figure():
    text = printed().replace("leak_sb_down = -0.33\n", "")
    with pytest.raises(kit.SimulationError, match="leak_sb_down"):
        kit.figures(text, merge_switch.corner_names())


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(kit.SimulationError, match="not a number"):
        parsed(ron_300="0.0005/i(vb300)")


def test_parse_refuses_nan():
    with pytest.raises(kit.SimulationError, match="non-finite"):
        parsed(leak_sa_up="nan")


# greatest on-resistance and leakage

def test_worst_ron_at_the_top_of_the_range():
    assert merge_switch.worst_ron(parsed()) == (500, pytest.approx(17.0))


def test_worst_ron_at_the_bottom_of_the_range():
    assert merge_switch.worst_ron(parsed(ron_250=30.0)) == (250, pytest.approx(30.0))


@pytest.mark.parametrize("bad", [-12.0, 0.0, float("nan")])
def test_worst_ron_refuses_a_swapped_or_missing_current(bad):
    values = parsed()
    values["ron_350"] = bad
    with pytest.raises(ValueError, match="350 mV"):
        merge_switch.worst_ron(values)


def test_leakage_takes_the_greatest_magnitude_either_sign():
    assert merge_switch.leakage(parsed()) == pytest.approx(0.41)
    assert merge_switch.leakage(parsed(leak_sa_down=0.9)) == pytest.approx(0.9)
    assert merge_switch.leakage(parsed(leak_sb_up=-2.0)) == pytest.approx(2.0)


def test_leakage_refuses_nan():
    values = parsed()
    values["leak_sa_down"] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        merge_switch.leakage(values)


# star of switches

def test_star_drops_by_hand():
    # an end winner pushes 4 I through its own switch and the hub feeds I to each other group: 4 I R + I R;
    # a hub winner only feeds I to each group: I R
    drops = merge_switch.star_drops([20.0] * 5)
    assert drops == pytest.approx([5 * I * 20, 5 * I * 20, 1 * I * 20, 5 * I * 20, 5 * I * 20])


def test_star_drops_follow_the_larger_switch_in_either_place():
    # winner in group 0: 4 I R0 + I R_far, where the far group is the one behind the larger of the others
    first = merge_switch.star_drops([30.0, 10.0, 1.0, 10.0, 10.0])
    second = merge_switch.star_drops([10.0, 10.0, 1.0, 10.0, 30.0])
    assert first[0] == pytest.approx(4 * I * 30 + I * 10)
    assert second[0] == pytest.approx(4 * I * 10 + I * 30)
    assert max(first) == pytest.approx(max(second)) == pytest.approx(4 * I * 30 + I * 10)


def test_star_drops_refuse_a_hub_outside_the_groups():
    with pytest.raises(ValueError, match="hub"):
        merge_switch.star_drops([10.0] * 5, hub=5)


@pytest.mark.parametrize("bad", [0.0, -10.0, float("nan")])
def test_star_drops_refuse_a_switch_that_is_not_a_resistance(bad):
    with pytest.raises(ValueError, match="switch 3"):
        merge_switch.star_drops([10.0, 10.0, 10.0, bad, 10.0])


def test_summary_takes_the_worst_level_and_winner():
    result = merge_switch.summary(parsed())
    assert result["ron_level_mv"] == 500
    assert result["drop_worst_mv"] == pytest.approx(1e3 * 5 * I * 17.0)
    assert result["drop_hub_mv"] == pytest.approx(1e3 * I * 17.0)


# limits

def test_drop_just_inside_and_past_its_limit():
    assert merge_switch.problems("ss_hot", row(drop_worst_mv=0.1999)) == []
    assert "drop" in merge_switch.problems("ss_hot", row(drop_worst_mv=0.2001))[0]


def test_leakage_just_inside_and_past_its_limit():
    assert merge_switch.problems("ff_hot", row(leak_na=14.99)) == []
    assert "leaks" in merge_switch.problems("ff_hot", row(leak_na=15.01))[0]


def test_nan_fails_both_limits():
    assert len(merge_switch.problems("ff_hot", row(drop_worst_mv=float("nan"), leak_na=float("nan")))) == 2


def test_missing_netlist_stops_the_study(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        merge_switch.main(["--netlist", str(tmp_path / "none.spice")])


# second simulation: one 100/0.15 device with the extracted junctions, against the drawn fingers

def junctions(text):
    """Total drain and source area and perimeter of the fingers on each group net."""
    totals = {"sa": [0.0, 0.0], "sb": [0.0, 0.0]}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        sizes = dict(field.split("=") for field in fields if "=" in field)
        totals[fields[1]][0] += float(sizes["ad"])
        totals[fields[1]][1] += float(sizes["pd"])
        totals[fields[3]][0] += float(sizes["as"])
        totals[fields[3]][1] += float(sizes["ps"])
    return totals


@pytest.fixture(scope="module")
def single_device(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing (make test builds it)")
    sa, sb = (junctions(NETLIST.read_text())[net] for net in ("sa", "sb"))
    width = sum(float(field[2:]) for line in NETLIST.read_text().splitlines() if line.startswith("X")
                for field in line.split() if field.startswith("w="))
    device = (f"sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={sa[0]} pd={sa[1]} as={sb[0]} ps={sb[1]}")
    level = 0.375
    probe = merge_switch.PROBE_MV / 2000
    low, high = merge_switch.LEAK_PAIR_V
    lines = kit.header(kit.corners()["ss_hot"], "merge_switch against one device") + [
        f".include {NETLIST}", "von on 0 1.8", "voff off 0 0",
        f"va a 0 {level + probe}", f"vb b 0 {level - probe}", "xcell a b on 0 merge_switch",
        f"vsa sa 0 {level + probe}", f"vsb sb 0 {level - probe}", f"xone sa on sb 0 {device}",
        f"vhigh high 0 {high}", f"vlow low 0 {low}",
        "vcell_leak cell_high high 0", "xcell_off cell_high low off 0 merge_switch",
        "vone_leak one_high high 0", f"xone_off one_high off low 0 {device}",
        ".control", "op",
        f"let cell_ohm = {2 * probe} / i(vb)", 'echo "cell_ohm = $&cell_ohm"',
        f"let one_ohm = {2 * probe} / i(vsb)", 'echo "one_ohm = $&one_ohm"',
        "let cell_leak = -i(vcell_leak)", 'echo "cell_leak = $&cell_leak"',
        "let one_leak = -i(vone_leak)", 'echo "one_leak = $&one_leak"',
        ".endc", ".end", ""]
    output = kit.run_deck(tmp_path_factory.mktemp("merge_switch"), "single.sp", "\n".join(lines))
    return kit.figures(output, ["cell_ohm", "one_ohm", "cell_leak", "one_leak"])


def test_on_resistance_agrees_with_one_device(single_device):
    # ss, 125 C, 0.375 V on both sides: the fingers of the cell against one device of their total width
    assert single_device["cell_ohm"] == pytest.approx(single_device["one_ohm"], rel=0.25)


def test_leakage_agrees_with_one_device(single_device):
    # vr low, group nets at 0.5 V and 0.25 V: the current drawn from the higher net
    assert single_device["cell_leak"] > 0
    assert single_device["cell_leak"] == pytest.approx(single_device["one_leak"], rel=0.3)
