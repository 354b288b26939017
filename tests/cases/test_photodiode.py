import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, photodiode  # noqa: E402

EXTRACTED = """* photodiode, extracted by Magic
.subckt photodiode pd VSS
X0 VSS pd sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2
Cw0 VSS pd 2.63663e-14
.ends photodiode
"""

LAYOUT = """magic
tech sky130A
magscale 1 2
<< photodiode >>
rect 630 370 2770 3570
<< nwell >>
rect 550 40 2850 3650
"""

BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15


def layout(*rects, scale="magscale 1 2"):
    lines = ["magic", "tech sky130A", scale, "<< photodiode >>"]
    lines += [f"rect {' '.join(str(value) for value in rect)}" for rect in rects]
    return "\n".join(lines + ["<< nwell >>", "rect 0 0 10 10"]) + "\n"


def sizes():
    text = (ROOT / "layout" / "photodiode.tcl").read_text()
    found = re.search(r"variable sizes \{([^}]*)\}", text)
    values = dict(zip(*[iter(found[1].split())] * 2))
    return float(values["photo_w"]), float(values["photo_h"])


def schematic_area():
    line = next(line for line in (ROOT / "cells" / "photodiode.spice").read_text().splitlines()
                if photodiode.MODEL in line)
    return float(re.search(r"area=(\S+)", line)[1])


# netlist reading

def test_device_is_read_from_the_extracted_netlist():
    device = photodiode.read_device(EXTRACTED)
    assert (device["anode"], device["cathode"]) == ("VSS", "pd")
    assert device["area"] == pytest.approx(171.2)
    assert device["perim"] is None
    assert device["wiring"] == pytest.approx(26.3663e-15)


def test_a_given_perimeter_is_read():
    device = photodiode.read_device(EXTRACTED.replace("area=171.2", "area=171.2 perim=53.4"))
    assert device["perim"] == pytest.approx(53.4)


@pytest.mark.parametrize("change, message", [
    (("X0 VSS pd sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2\n", ""), "0 .* devices"),
    (("Cw0", "X1 VSS pd sky130_fd_pr__model__parasitic__diode_ps2dn area=1\nCw0"), "2 .* devices"),
    (("X0 VSS pd", "X0 pd VSS"), "anode pd"),
    (("area=171.2", "area=big"), "not a number"),
    (("area=171.2", "area=nan"), "not finite"),
    (("area=171.2", "area=-171.2"), "positive"),
    (("area=171.2", "m=1"), "no area"),
    (("Cw0 VSS pd", "Cw0 VSS other"), "not pd and VSS"),
    (("Cw0 VSS pd 2.63663e-14", "Cw0 VSS pd x"), "not a number"),
    (("Cw0", "R1 pd VSS 1k\nCw0"), "unexpected element R1"),
    ((".subckt photodiode pd VSS", ".subckt photodiode VSS pd"), "ports"),
    ((".subckt photodiode", ".subckt other"), "no subcircuit"),
])
def test_a_broken_netlist_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        photodiode.read_device(EXTRACTED.replace(*change))


def test_drawn_variant_carries_the_perimeter_under_its_own_name():
    text = photodiode.with_perimeter(EXTRACTED.replace("area=171.2", "area=171.2 perim=1"), 53.4)
    assert text.startswith(".subckt photodiode_drawn pd VSS")
    device = photodiode.read_device(text, "photodiode_drawn")
    assert device["perim"] == pytest.approx(53.4)
    assert text.count("perim=") == 1


# layout reading

def test_photo_region_of_the_layout():
    photo = photodiode.read_photo(LAYOUT)
    assert photo["area"] == pytest.approx(171.2)
    assert photo["perim"] == pytest.approx(53.4)
    assert (photo["width"], photo["height"]) == pytest.approx((10.7, 16.0))


def test_abutting_and_overlapping_pieces_count_once():
    # two 10 um by 5 um halves, and a third piece inside both
    photo = photodiode.read_photo(layout((0, 0, 2000, 1000), (0, 1000, 2000, 2000), (500, 500, 1500, 1500)))
    assert photo["area"] == pytest.approx(100.0)
    assert photo["perim"] == pytest.approx(40.0)


@pytest.mark.parametrize("text, message", [
    (layout(), "no photodiode"),
    (layout((0, 0, 10)), "cannot read"),
    (layout((0, 0, "x", 10)), "not a number"),
    (layout((10, 0, 10, 10)), "empty"),
    (layout((0, 0, 10, 10), scale="magscale 1 1"), "magscale"),
])
def test_a_broken_layout_is_refused(text, message):
    with pytest.raises(ValueError, match=message):
        photodiode.read_photo(text)


# limits and picks

def test_area_just_inside_and_past_its_tolerance():
    assert photodiode.area_problem(171.2 * 1.0099, 171.2) is None
    assert photodiode.area_problem(171.2 * 0.9901, 171.2) is None
    assert "differs" in photodiode.area_problem(171.2 * 1.0101, 171.2)
    assert "differs" in photodiode.area_problem(171.2 * 0.9899, 171.2)


def test_worst_picks_the_greatest_in_either_order():
    low = dict(case="drawn", corner="tt", dark_pa=0.03)
    high = dict(case="drawn", corner="ss_hot", dark_pa=2754.0)
    assert photodiode.worst([low, high], "dark_pa") is high
    assert photodiode.worst([high, low], "dark_pa") is high


@pytest.mark.parametrize("value", [float("nan"), "2754", None])
def test_worst_refuses_a_value_that_is_no_number(value):
    rows = [dict(case="drawn", corner="tt", dark_pa=0.03), dict(case="drawn", corner="ss_hot", dark_pa=value)]
    with pytest.raises(ValueError):
        photodiode.worst(rows, "dark_pa")


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError, match="no rows"):
        photodiode.worst([], "dark_pa")


def test_missing_figure_voids_the_run():
    names = photodiode.names(study=False)
    text = "\n".join(f"{name} = 1e-15" for name in names[1:])
    with pytest.raises(kit.SimulationError, match=names[0]):
        kit.figures(text, names)


def test_gmin_is_taken_off_the_reverse_current():
    assert photodiode.leakage(1e-15 * photodiode.DARK_BIAS + 2e-12) == pytest.approx(2e-12)


@pytest.mark.parametrize("missing", ["netlist", "layout"])
def test_missing_input_stops_the_run(tmp_path, missing):
    netlist = tmp_path / "photodiode.spice"
    drawn = tmp_path / "photodiode.mag"
    netlist.write_text(EXTRACTED)
    drawn.write_text(LAYOUT)
    {"netlist": netlist, "layout": drawn}[missing].unlink()
    with pytest.raises(SystemExit, match="missing"):
        photodiode.main(["--netlist", str(netlist), "--layout", str(drawn), "--csv", str(tmp_path / "out.csv")])


def test_csv_starts_with_its_banner(tmp_path):
    row = dict(case="drawn", corner="tt", temp_c=27, photo_h_um=16.0, area_um2=171.2, perim_um=53.4,
               cap_0p2_ff=78.6, cap_0p35_ff=76.2, cap_0p5_ff=74.2, dark_pa=0.034, dark_27c_pa=0.034,
               dark_125c_pa=2754.0, perim_share_125c="")
    text = photodiode.write_csv([row], tmp_path / "out.csv")
    assert text.splitlines()[0] == photodiode.BANNER
    assert text.splitlines()[2].startswith("drawn,tt,27,16,171.2,53.4,")


# kit model

def test_kit_model_follows_the_process_corner():
    tt, ss, ff = (photodiode.kit_model(process) for process in ("tt", "ss", "ff"))
    assert tt["cj"] == pytest.approx(7.743e-17)
    assert tt["cjsw"] == pytest.approx(8.1664e-16)
    assert ff["cj"] < tt["cj"] < ss["cj"]
    assert ff["cjsw"] < tt["cjsw"] < ss["cjsw"]


def test_kit_model_without_its_files_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        photodiode.kit_model("tt", tmp_path)


# drawn cell against its schematic and the extraction

def test_schematic_area_is_the_size_table():
    width, height = sizes()
    assert schematic_area() == pytest.approx(width * height, rel=1e-6)


def test_extracted_area_is_the_schematic_area():
    # signoff's lvs passes this device with any area, so the match is held here
    device = photodiode.read_device(photodiode.NETLIST.read_text())
    assert photodiode.area_problem(device["area"], schematic_area()) is None


@pytest.mark.xfail(strict=True, reason="magic's sky130A extraction writes the ps2dn area only, so the extracted "
                                       "junction simulates with the model's 1 um of perimeter instead of 53.4 um")
def test_extracted_junction_carries_the_drawn_perimeter():
    device = photodiode.read_device(photodiode.NETLIST.read_text())
    photo = photodiode.read_photo(photodiode.LAYOUT.read_text())
    assert device["perim"] == pytest.approx(photo["perim"], rel=0.02)


# hand comparisons against one deck on the extracted netlist at tt

def hand_capacitance(model, area, perim, bias, temp_c):
    # tlevc = 1: cj and cjsw grow linearly with temperature, pb and php fall linearly, from tref
    delta = temp_c - model["tref"]
    cj = model["cj"] * (1 + model["cta"] * delta)
    cjsw = model["cjsw"] * (1 + model["ctp"] * delta)
    pb = model["pb"] - model["tpb"] * delta
    php = model["php"] - model["tphp"] * delta
    return cj * area / (1 + bias / pb) ** model["mj"] + cjsw * perim / (1 + bias / php) ** model["mjsw"]


def hand_saturation(model, area, perim, temp_c):
    # Is(T) = Is(tref) (T/tref)^(xti/n) exp((T/tref - 1) eg / (n kT)); the card gives no ns, so the
    # sidewall takes ngspice's default emission coefficient of 1
    ratio = (temp_c + KELVIN) / (model["tref"] + KELVIN)
    thermal = BOLTZMANN_EV * (temp_c + KELVIN)

    def scale(emission):
        return ratio ** (model["xti"] / emission) * math.exp((ratio - 1) * model["eg"] / (emission * thermal))

    return model["js"] * area * scale(model["n"]) + model["jsw"] * perim * scale(1.0)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    text = photodiode.NETLIST.read_text()
    photo = photodiode.read_photo(photodiode.LAYOUT.read_text())
    corner = kit.corners()["tt"]
    rows = photodiode.simulate(corner, text, photo, tmp_path_factory.mktemp("photodiode"), study=True)
    return dict(rows={item["case"]: item for item in rows if item["case"] != "model"},
                study={item["photo_h_um"]: item for item in rows if item["case"] == "model"},
                device=photodiode.read_device(text), photo=photo, model=photodiode.kit_model("tt"),
                temp=corner["temp"])


@pytest.mark.parametrize("case", ["extracted", "drawn"])
@pytest.mark.parametrize("bias", photodiode.BIASES)
def test_capacitance_matches_the_junction_by_hand(typical, case, bias):
    # cj A (1 + V/pb)^-mj + cjsw P (1 + V/php)^-mjsw from models_diodes.spice and parameters_fet_tt.spice,
    # plus the wiring capacitance that magic extracts; the extracted junction has the model's 1 um of perimeter
    item = typical["rows"][case]
    perim = photodiode.MODEL_PERIM_UM if case == "extracted" else typical["photo"]["perim"]
    hand = hand_capacitance(typical["model"], typical["device"]["area"], perim, bias, typical["temp"])
    hand += typical["device"]["wiring"]
    column = f"cap_{str(bias).replace('.', 'p')}_ff"
    assert item[column] == pytest.approx(1e15 * hand, rel=0.1)


@pytest.mark.parametrize("case", ["extracted", "drawn"])
@pytest.mark.parametrize("temp_c", photodiode.DARK_TEMPS)
def test_dark_current_matches_the_saturation_current_by_hand(typical, case, temp_c):
    # js A + jsw P, scaled from tref = 30 C; at 0.35 V of reverse bias the diode carries its whole Is
    item = typical["rows"][case]
    perim = photodiode.MODEL_PERIM_UM if case == "extracted" else typical["photo"]["perim"]
    hand = hand_saturation(typical["model"], typical["device"]["area"], perim, temp_c)
    assert item[f"dark_{temp_c}c_pa"] == pytest.approx(1e12 * hand, rel=0.1)


@pytest.mark.parametrize("height", [min(photodiode.STUDY_HEIGHTS), max(photodiode.STUDY_HEIGHTS)])
def test_study_leakage_and_its_perimeter_share_match_the_hand_values(typical, height):
    # the same saturation currents at 125 C for a bare junction of the drawn width; the share is jsw P over the sum
    item = typical["study"][height]
    width = typical["photo"]["width"]
    area, perim = width * height, 2 * (width + height)
    total = hand_saturation(typical["model"], area, perim, 125)
    sidewall = total - hand_saturation(typical["model"], area, 0, 125)
    assert item["dark_125c_pa"] == pytest.approx(1e12 * total, rel=0.1)
    assert item["perim_share_125c"] == pytest.approx(sidewall / total, rel=0.05)


# drawn geometry, from the layout procedure run in tclsh with magic's painting recorded

SHAPES_TCL = """
proc box {args} { set ::box [lmap value $args {string map {um {}} $value}] }
proc paint {layer} { puts "shape $layer $::box" }
proc label {args} {}
proc select {args} {}
proc port {args} {}
proc property {name value} { puts "bbox $value" }
set root [lindex $argv 0]
source [file join $root layout rules.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout photodiode.tcl]
if {[catch {photodiode::draw [lindex $argv 1]} message]} { puts stderr $message; exit 1 }
foreach pin $draw::pins { puts "pin [lindex $pin 0] [lrange $pin 1 5]" }
"""

METALS = {"li", "mcon", "m1", "via1", "m2"}


def drawn(tmp_path, sizes=""):
    script = tmp_path / "shapes.tcl"
    script.write_text(SHAPES_TCL)
    done = subprocess.run(["tclsh", str(script), str(ROOT), sizes], capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip() or f"tclsh exit {done.returncode}")
    shapes, pins, bbox = [], {}, None
    for line in done.stdout.splitlines():
        kind, name, *rest = line.split()
        if kind == "shape":
            shapes.append((name, *map(float, rest)))
        elif kind == "pin":
            pins[name] = (rest[0], *map(float, rest[1:]))
        elif kind == "bbox":
            bbox = [0.005 * int(value) for value in [name] + rest]
    return shapes, pins, bbox


def separation(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def test_separation_of_rectangles():
    assert separation((0, 0, 1, 1), (2, 0, 3, 1)) == pytest.approx(1.0)
    assert separation((2, 0, 3, 1), (0, 0, 1, 1)) == pytest.approx(1.0)
    assert separation((0, 0, 1, 1), (4, 5, 6, 6)) == pytest.approx(5.0)
    assert separation((0, 0, 2, 2), (1, 1, 3, 3)) == 0.0


def test_photo_region_is_the_size_table_centred_in_the_pitch(tmp_path):
    shapes, _, bbox = drawn(tmp_path)
    photo = [shape[1:] for shape in shapes if shape[0] == "photo"]
    width, height = sizes()
    assert len(photo) == 1
    x1, y1, x2, y2 = photo[0]
    assert (x2 - x1, y2 - y1) == pytest.approx((width, height))
    # the next column's region starts one pitch later, which leaves klayout's 6.3 um
    assert bbox[2] - x2 + x1 == pytest.approx(6.3)
    assert bbox[3] <= 20.0


def test_metal_keeps_one_micron_off_the_photo_region(tmp_path):
    shapes, _, _ = drawn(tmp_path)
    photo = next(shape[1:] for shape in shapes if shape[0] == "photo")
    nearest = min(separation(shape[1:], photo) for shape in shapes if shape[0] in METALS)
    assert nearest >= 1.0 - 1e-9


def test_pins_sit_where_the_column_expects_them(tmp_path):
    shapes, pins, bbox = drawn(tmp_path)
    assert pins["pd"][0] == "m1"
    assert pins["pd"][1:4:2] == pytest.approx((11.74, 11.97))
    assert pins["pd"][2] == 0.0
    assert pins["VSS"] == pytest.approx(("m2", 0.0, bbox[3] - 1.0, 17.0, bbox[3]))
    # input_mirror's vbn and vcasc rails end 0.3 um below this edge
    assert min(shape[2] for shape in shapes if shape[0] == "m2") >= 1.0


@pytest.mark.parametrize("width, fits", [(10.7, True), (10.75, False)])
def test_photo_width_just_inside_and_past_the_dnwell_spacing(tmp_path, width, fits):
    if fits:
        drawn(tmp_path, f"photo_w {width} photo_h 16")
    else:
        with pytest.raises(RuntimeError, match="does not fit"):
            drawn(tmp_path, f"photo_w {width} photo_h 16")
