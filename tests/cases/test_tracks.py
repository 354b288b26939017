import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, tracks  # noqa: E402

I = 1.5e-6
KIT = tracks.Kit(sheet=0.05, via1=4.0, via2=3.0)
VIA = KIT.via2 / 2 + KIT.via1 / 3
WIDTH = 360
UNIT_UM = 0.005


def track(group, x1=0, x2=20000):
    y1 = 500 * group
    return (x1, y1, x2, y1 + WIDTH)


def centre(group):
    return 500 * group + WIDTH // 2


def layout(tracks_drawn, taps, labels=None, metal3=(), scale="magscale 1 2"):
    """A top cell with its tracks, a labelled sink_tap at each (x, y) and a three-cut via1 under each."""
    labels = labels if labels is not None else {group: rect for group, rect in enumerate(tracks_drawn)}
    lines = ["magic", "tech sky130A", scale, "timestamp 1", "<< via1 >>"]
    lines += [f"rect {x - 26} {y - 100} {x + 26} {y + 100}" for name, (x, y) in taps.items()
              if not name.startswith("tap_sink")]
    lines += ["<< metal3 >>"] + [f"rect {' '.join(map(str, rect))}" for rect in list(tracks_drawn) + list(metal3)]
    for name, (x, y) in taps.items():
        lines += [f"use sink_tap  {name}", "timestamp 1", f"transform 1 0 {x - 48} 0 1 {y - 120}", "box 0 0 96 240"]
    lines += ["<< labels >>"]
    lines += [f"flabel metal3 {rect[0]} {rect[1]} {rect[0] + 80} {rect[3]} 0 FreeSans 320 0 0 0 sink{group}"
              for group, rect in labels.items()]
    lines += ["<< end >>"]
    return "\n".join(lines) + "\n"


def written(tmp_path, text, tap="magic\ntech sky130A\n<< via2 >>\nrect 0 0 28 100\n<< end >>\n"):
    """The top cell and a sink_tap cell with a via2 of two cuts beside it."""
    path = tmp_path / "tile.mag"
    path.write_text(text)
    (tmp_path / "sink_tap.mag").write_text(tap)
    return path


def network(tmp_path, text, pixels, groups, switch_ohm=10.0):
    return tracks.Network(tracks.read_layout(written(tmp_path, text), pixels, groups), KIT, switch_ohm)


def resistance(length):
    return KIT.sheet * length / WIDTH


# one track by hand

@pytest.mark.parametrize("length", [400, 15000])
def test_one_winner_against_its_sink_by_hand(tmp_path, length):
    text = layout([track(0)], {"tap_sink0": (1000, centre(0)), "tap0": (1000 + length, centre(0))})
    solved = network(tmp_path, text, 1, 1)
    source, voltages = tracks.solve(solved, 0, "centroid", I)
    assert source - voltages[solved.sinks[0]] == pytest.approx(I * (resistance(length) + VIA), rel=1e-9)


def test_metal4_twin_halves_the_track_by_hand(tmp_path):
    length = 15000
    text = layout([track(0)], {"tap_sink0": (1000, centre(0)), "tap0": (1000 + length, centre(0))})
    text = text.replace("<< labels >>", f"<< metal4 >>\nrect {' '.join(map(str, track(0)))}\n<< labels >>")
    drawn = tracks.read_layout(written(tmp_path, text), 1, 1)
    twin_kit = tracks.Kit(sheet=KIT.sheet, via1=KIT.via1, via2=KIT.via2, sheet4=KIT.sheet)
    solved = tracks.Network(drawn, twin_kit, 10.0)
    source, voltages = tracks.solve(solved, 0, "centroid", I)
    assert source - voltages[solved.sinks[0]] == pytest.approx(I * (resistance(length) / 2 + VIA), rel=1e-9)


def test_tap_without_via2_cut_raises(tmp_path):
    text = layout([track(0)], {"tap_sink0": (1000, centre(0)), "tap0": (5000, centre(0))})
    path = written(tmp_path, text, tap="magic\ntech sky130A\n<< via2 >>\nrect 0 0 10 10\n<< end >>\n")
    with pytest.raises(tracks.LayoutError):
        tracks.read_layout(path, 1, 1)


def test_via_cuts_follow_the_drawn_via1(tmp_path):
    text = layout([track(0)], {"tap_sink0": (1000, centre(0)), "tap0": (5000, centre(0))})
    text = text.replace("rect 4974 80 5026 280", "rect 4974 120 5026 240")
    drawn = tracks.read_layout(written(tmp_path, text), 1, 1)
    assert drawn.taps["tap0"].via1_cuts == 2
    assert drawn.taps["tap_sink0"].via1_cuts == 0


# worst winner

def test_worst_takes_the_larger_drop_in_either_order():
    assert tracks.worst({0: 20e-6, 1: 50e-6}) == (1, 50e-6)
    assert tracks.worst({0: 50e-6, 1: 20e-6}) == (0, 50e-6)


@pytest.mark.parametrize("near, far", [("tap0", "tap1"), ("tap1", "tap0")])
def test_far_winner_gives_the_centroid_figure(tmp_path, near, far):
    # the near winner sees only its vias, since nothing flows past it to the far tap
    text = layout([track(0)], {"tap_sink0": (1000, centre(0)), near: (4000, centre(0)), far: (12000, centre(0))})
    found = tracks.drops(network(tmp_path, text, 2, 1), "centroid", I)
    winner = int(far[3:])
    assert found[winner] == pytest.approx(I * (resistance(8000) + VIA), rel=1e-9)
    assert found[1 - winner] == pytest.approx(I * VIA, rel=1e-9)
    assert tracks.worst(found)[0] == winner


@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan")])
def test_worst_refuses_a_drop_that_is_not_a_voltage(bad):
    with pytest.raises(ValueError, match="winner 1"):
        tracks.worst({0: 20e-6, 1: bad})


# maximum mode, two tracks joined by one switch

def test_maximum_mode_star_by_hand(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap0": (9000, centre(0)),
            "tap_merge0_0b": (3000, centre(1)), "tap1": (7000, centre(1)), "tap_sink1": (12000, centre(1))}
    found = tracks.drops(network(tmp_path, layout([track(0), track(1)], taps), 2, 2, switch_ohm=10.0), "maximum", I)
    branch = 10.0 + 2 * VIA

    # winner 0 sends I along track 0 to its sink and I across the switch, then on to sink 1 past tap 1
    assert found[0] == pytest.approx(2 * I * VIA + 2 * I * resistance(6000) + I * branch + I * resistance(4000), rel=1e-9)

    # winner 1 splits its 2 I between sink 1 and the switch, and nothing flows out to tap 0
    assert found[1] == pytest.approx(2 * I * VIA + I * resistance(4000) + I * branch, rel=1e-9)
    assert tracks.worst(found)[0] == 0


def test_centroid_mode_leaves_the_switch_open(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap0": (9000, centre(0)),
            "tap2": (11000, centre(0)), "tap_merge0_0b": (3000, centre(1)), "tap1": (7000, centre(1)),
            "tap3": (8000, centre(1)), "tap_sink1": (12000, centre(1))}
    found = tracks.drops(network(tmp_path, layout([track(0), track(1)], taps), 4, 2), "centroid", I)
    assert found[2] == pytest.approx(I * (resistance(2000) + VIA), rel=1e-9)
    assert found[3] == pytest.approx(I * VIA, rel=1e-9)


# broken layouts

def good_layout():
    return layout([track(0)], {"tap_sink0": (1000, centre(0)), "tap0": (4000, centre(0)), "tap1": (9000, centre(0))})


def test_layout_reads_cleanly(tmp_path):
    drawn = tracks.read_layout(written(tmp_path, good_layout()), 2, 1)
    assert drawn.unit == pytest.approx(UNIT_UM)
    assert drawn.tracks == {0: track(0)}
    assert (drawn.taps["tap1"].x, drawn.taps["tap1"].y) == (9000, centre(0))


def test_missing_layout_raises(tmp_path):
    with pytest.raises(tracks.LayoutError, match="cannot read"):
        tracks.read_layout(tmp_path / "none.mag", 2, 1)


def test_missing_layout_stops_the_study(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        tracks.main(["--layout", str(tmp_path / "none.mag")])


def test_track_without_a_label_raises(tmp_path):
    text = layout([track(0), track(1)], {"tap_sink0": (1000, centre(0)), "tap_sink1": (1000, centre(1)),
                                         "tap0": (4000, centre(0)), "tap1": (4000, centre(1))},
                  labels={0: track(0)})
    with pytest.raises(tracks.LayoutError, match="sink1"):
        tracks.read_layout(written(tmp_path, text), 2, 2)


def test_tap_off_every_track_raises(tmp_path):
    text = good_layout().replace(f"transform 1 0 {9000 - 48} 0 1 {centre(0) - 120}",
                                 f"transform 1 0 {9000 - 48} 0 1 {centre(0) + 400}")
    with pytest.raises(tracks.LayoutError, match="tap1 .* lies on no track"):
        tracks.read_layout(written(tmp_path, text), 2, 1)


def test_tap_on_another_group_track_raises(tmp_path):
    text = layout([track(0), track(1)], {"tap_sink0": (1000, centre(0)), "tap_sink1": (1000, centre(1)),
                                         "tap0": (4000, centre(1)), "tap1": (5000, centre(1))})
    with pytest.raises(tracks.LayoutError, match="tap0 .* sink1, not sink0"):
        tracks.read_layout(written(tmp_path, text), 2, 2)


@pytest.mark.parametrize("line", ["rect 0 0 20000", "rect 0 0 20000 36O", "rect 20000 0 0 360", "box 0 0 10 10"])
def test_garbled_metal3_line_raises(tmp_path, line):
    text = good_layout().replace(f"rect 0 0 20000 {WIDTH}", line)
    with pytest.raises(tracks.LayoutError, match="tile.mag:"):
        tracks.read_layout(written(tmp_path, text), 2, 1)


def test_garbled_tap_transform_raises(tmp_path):
    text = good_layout().replace("transform 1 0 3952", "transform 1 0 3952.5")
    with pytest.raises(tracks.LayoutError, match="cannot read"):
        tracks.read_layout(written(tmp_path, text), 2, 1)


def test_missing_pixel_tap_raises(tmp_path):
    with pytest.raises(tracks.LayoutError, match="tap2"):
        tracks.read_layout(written(tmp_path, good_layout()), 3, 1)


def test_strap_touching_a_track_raises(tmp_path):
    text = layout([track(0)], {"tap_sink0": (1000, centre(0)), "tap0": (4000, centre(0)), "tap1": (9000, centre(0))},
                  metal3=[(6000, WIDTH, 6200, 2000)])
    with pytest.raises(tracks.LayoutError, match="touches track sink0"):
        tracks.read_layout(written(tmp_path, text), 2, 1)


def test_pixel_tap_without_via1_raises(tmp_path):
    text = good_layout().replace("rect 8974 80 9026 280\n", "")
    with pytest.raises(tracks.LayoutError, match="tap1 .* no via1"):
        tracks.read_layout(written(tmp_path, text), 2, 1)


def test_missing_switch_corner_raises(tmp_path):
    table = tmp_path / "merge_switch.csv"
    table.write_text("# written by analysis/merge_switch.py\ncorner,ron_ohm\ntt,12.68\nss_cold,12.39\n")
    assert tracks.read_switches(table, ["tt"]) == {"tt": 12.68}
    with pytest.raises(ValueError, match="no corner ss_hot"):
        tracks.read_switches(table, ["tt", "ss_hot"])


# budget

def test_drop_just_under_and_past_the_budget():
    assert tracks.within(0.2999e-3)
    assert not tracks.within(0.3001e-3)
    assert not tracks.within(float("nan"))


def test_problems_name_the_mode_past_the_budget(tmp_path):
    row = tracks.study(tracks.read_layout(written(tmp_path, good_layout()), 2, 1), KIT, 10.0, I)
    row.update(tile="line", corner="tt")
    assert row["centroid_within"] and tracks.problems(row) == []
    row.update(maximum_uv=300.1, maximum_winner=1, maximum_within=tracks.within(300.1e-6))
    assert "line tt: maximum mode drops 300.1 uV at winner 1" in tracks.problems(row)[0]


# kit

def test_kit_reads_metal3_and_vias_at_the_reference_temperature():
    typical = tracks.read_kit({"name": "tt", "temp": 30})
    assert (typical.sheet, typical.via1, typical.via2) == pytest.approx((0.047, 4.5, 3.41))
    hot = tracks.read_kit({"name": "ss_hot", "temp": 125, "res": "high", "cap": "high"})
    assert hot.sheet == pytest.approx(0.0533 * (1 + 3.424e-3 * 95 - 7.739e-7 * 95 ** 2))


# several switches on one branch

def test_two_switches_halve_the_branch_by_hand(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap_merge0_1a": (3000, centre(0)),
            "tap0": (9000, centre(0)), "tap_merge0_0b": (3000, centre(1)), "tap_merge0_1b": (3000, centre(1)),
            "tap1": (7000, centre(1)), "tap_sink1": (12000, centre(1))}
    drawn = tracks.read_layout(written(tmp_path, layout([track(0), track(1)], taps)), 2, 2)
    assert tracks.switches_per_branch(drawn) == 2
    found = tracks.drops(tracks.Network(drawn, KIT, 10.0), "maximum", I)
    branch = (10.0 + 2 * VIA) / 2
    assert found[0] == pytest.approx(2 * I * VIA + 2 * I * resistance(6000) + I * branch + I * resistance(4000), rel=1e-9)


def test_switch_without_its_other_tap_raises(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap_merge0_1a": (3500, centre(0)),
            "tap0": (9000, centre(0)), "tap_merge0_0b": (3000, centre(1)), "tap1": (7000, centre(1)),
            "tap_sink1": (12000, centre(1))}
    with pytest.raises(tracks.LayoutError, match="tap_merge0_1b"):
        tracks.read_layout(written(tmp_path, layout([track(0), track(1)], taps)), 2, 2)


def test_branches_with_unequal_switch_counts_raise(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_sink1": (1200, centre(1)), "tap_sink2": (1400, centre(2)),
            "tap0": (9000, centre(0)), "tap1": (9200, centre(1)), "tap2": (9400, centre(2))}
    for name, x in (("0_0", 3000), ("0_1", 3200), ("2_0", 3400)):
        group = int(name[0])
        taps[f"tap_merge{name}a"] = (x, centre(group))
        taps[f"tap_merge{name}b"] = (x, centre(1))
    drawn = tracks.read_layout(written(tmp_path, layout([track(0), track(1), track(2)], taps)), 3, 3)
    with pytest.raises(tracks.LayoutError, match="not one count"):
        tracks.switches_per_branch(drawn)


# centroid mode without competitors

def test_a_pixel_alone_in_its_group_is_left_out_of_centroid_mode(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap0": (9000, centre(0)),
            "tap2": (11000, centre(0)), "tap_merge0_0b": (3000, centre(1)), "tap1": (7000, centre(1)),
            "tap_sink1": (12000, centre(1))}
    found = tracks.drops(network(tmp_path, layout([track(0), track(1)], taps), 3, 2), "centroid", I)
    assert sorted(found) == [0, 2]


def test_one_pixel_per_group_has_no_centroid_offset(tmp_path):
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap0": (9000, centre(0)),
            "tap_merge0_0b": (3000, centre(1)), "tap1": (7000, centre(1)), "tap_sink1": (12000, centre(1))}
    row = tracks.study(tracks.read_layout(written(tmp_path, layout([track(0), track(1)], taps)), 2, 2), KIT, 10.0, I)
    assert (row["centroid_uv"], row["centroid_within"]) == (0.0, True)
    assert row["maximum_uv"] > 0


# the dict inside the layout

def with_dict(text, words="n 2 k 1 pitch 17.0 sink_current 1.6e-6"):
    return text.replace("<< end >>", f"<< properties >>\nstring FIXED_BBOX 0 0 100 100\nstring tile_dict {words}\n<< end >>")


def test_config_is_read_from_the_layout(tmp_path):
    path = written(tmp_path, with_dict(good_layout(), "n 2 k 2 pitch 17.0 sink_current 1.6e-6"))
    assert tracks.read_config(path) == {"n": 2, "k": 2, "sink_current": 1.6e-6}


@pytest.mark.parametrize("words", ["", "n 2 k 2 pitch 17.0", "n 2 k 2 pitch 17.0 sink_current 1.6uA",
                                   "n two k 2 pitch 17.0 sink_current 1.6e-6", "n 2 k 3 pitch 17.0 sink_current 1.6e-6"])
def test_garbled_layout_dict_raises(tmp_path, words):
    with pytest.raises(tracks.LayoutError):
        tracks.read_config(written(tmp_path, with_dict(good_layout(), words)))


def test_layout_without_a_dict_raises(tmp_path):
    with pytest.raises(tracks.LayoutError, match="0 tile_dict"):
        tracks.read_config(written(tmp_path, good_layout()))


def test_main_analyses_the_given_tile_at_its_own_current(tmp_path, capsys, monkeypatch):
    # winner 2 sends 1.6 uA along 8000 units of track 0 to its sink, past tap 0
    taps = {"tap_sink0": (1000, centre(0)), "tap_merge0_0a": (3000, centre(0)), "tap0": (4000, centre(0)),
            "tap2": (12000, centre(0)), "tap_merge0_0b": (3000, centre(1)), "tap1": (7000, centre(1)),
            "tap_sink1": (12000, centre(1))}
    path = written(tmp_path, with_dict(layout([track(0), track(1)], taps), "n 3 k 2 pitch 17.0 sink_current 1.6e-6"))
    monkeypatch.setattr(tracks, "read_kit", lambda corner: KIT)
    tracks.main(["--layout", str(path), "--corners", "tt"])
    assert "tile" in capsys.readouterr().out
    row = tracks.tile_rows(path, kit.corners(), ["tt"], {"tt": 10.0})[0]
    assert row["centroid_uv"] == pytest.approx(1e6 * 1.6e-6 * (resistance(8000) + VIA), rel=1e-9)
    assert (row["tile"], row["n"], row["k"], row["sink_ua"], row["switches"]) == ("tile", 3, 2, pytest.approx(1.6), 1)

    # the switch's own wiring, which signoff's extraction leaves out, goes into the branch
    assert row["switch_ohm"] == pytest.approx(10.0 + tracks.SWITCH_WIRING_OHM)
    assert row["branch_ohm"] == pytest.approx(10.0 + tracks.SWITCH_WIRING_OHM + 2 * VIA)


def test_a_partial_run_writes_no_table(tmp_path):
    with pytest.raises(SystemExit, match="every corner"):
        tracks.main(["--corners", "tt", "--csv", str(tmp_path / "tracks.csv")])
    assert not (tmp_path / "tracks.csv").exists()


# the built tiles

TILES = ("line_detector", "n21_k5")


def built(tile):
    path = ROOT / "build" / "tile" / tile / f"{tile}.mag"
    if not path.is_file():
        pytest.fail(f"{path} is missing (make tiles builds it)")
    return path


@pytest.mark.parametrize("tile", TILES)
def test_built_tile(tile):
    path = built(tile)
    config = tracks.read_config(path)
    assert config == {"n": 21 if tile == "n21_k5" else 20, "k": 5, "sink_current": 1.5e-6}
    drawn = tracks.read_layout(path, config["n"], config["k"])
    assert {tap.via1_cuts for tap in drawn.taps.values() if tap.kind == "pixel"} == {9}
    assert drawn.via2_cuts == 6
    assert sorted(drawn.twins) == list(range(config["k"]))
    row = tracks.study(drawn, tracks.read_kit(kit.corners()["tt"]), 12.68, config["sink_current"])
    assert 0 < row["centroid_uv"] < row["maximum_uv"]
    assert row["centroid_winner"] >= config["n"] - config["k"]


@pytest.mark.parametrize("tile", TILES)
def test_built_tile_holds_the_budget_at_every_corner(tile):
    rows = tracks.tile_rows(built(tile), kit.corners(), list(kit.corners()),
                            tracks.read_switches(tracks.SWITCHES, list(kit.corners())))
    for row in rows:
        assert row["centroid_within"] and row["maximum_within"], row


def test_committed_table_matches_the_built_tiles():
    table = kit.corners()
    rows = [row for tile in TILES for row in tracks.tile_rows(built(tile), table, list(table),
                                                              tracks.read_switches(tracks.SWITCHES, list(table)))]
    assert tracks.write_table(rows, None) == tracks.CSV.read_text().rstrip("\n")
