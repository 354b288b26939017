import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import bias_decap  # noqa: E402
from analysis.kit import combined, corners  # noqa: E402

CASES = Path(__file__).resolve().parent / "bias_decap"
NETLIST = (CASES / "extracted.spice").read_text()
KIT = (CASES / "parameters_cap.spice").read_text()


def netlist(old, new):
    assert old in NETLIST
    return NETLIST.replace(old, new, 1)


def good_row(**changes):
    entry = {"corner": "tt", "cap_pf": 2.1277, "device_pf": 2.0299, "wiring_ff": 97.8, "idc_a": 0.0}
    entry.update(changes)
    return entry


def plan(height):
    script = ("source layout/rules.tcl\nsource layout/bias_decap.tcl\n"
              f"if {{[catch {{bias_decap::plan {height}}} result]}} {{puts stderr $result; exit 1}}\nputs $result\n")
    done = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip())
    words = done.stdout.split()
    return {key: float(value) for key, value in zip(words[::2], words[1::2])}


# extracted netlist

def test_devices_reads_every_mim():
    found = bias_decap.devices(NETLIST)
    assert [(device["w"], device["l"], device["m"]) for device in found] == [(15.52, 21.44, 1.0)] * 3


def test_devices_honours_a_multiplier():
    found = bias_decap.devices(netlist("w=15.52\nX1", "w=15.52 m=2\nX1"))
    assert [device["m"] for device in found] == [2.0, 1.0, 1.0]


@pytest.mark.parametrize("old, new, message", [
    (" w=15.52\nX1", "\nX1", "no w"),
    ("l=21.44 w=15.52\nX1", "l=abc w=15.52\nX1", "not a plain number"),
    ("l=21.44 w=15.52\nX1", "l=nan w=15.52\nX1", "positive and finite"),
    ("X0 vbn VSS", "X0 VSS vbn", "top plate must be vbn"),
    (".subckt bias_decap vbn VSS", ".subckt bias_decap VSS vbn", "expected vbn VSS"),
    (".ends bias_decap", "", "no .ends"),
])
def test_devices_refuses_a_broken_netlist(old, new, message):
    with pytest.raises(ValueError, match=message):
        bias_decap.devices(netlist(old, new))


def test_devices_refuses_a_netlist_without_a_mim():
    text = "\n".join(line for line in NETLIST.splitlines() if "cap_mim" not in line)
    with pytest.raises(ValueError, match="no sky130_fd_pr__cap_mim_m3_1"):
        bias_decap.devices(text)


def test_devices_refuses_an_empty_file():
    with pytest.raises(ValueError, match="0 definitions"):
        bias_decap.devices("")


def test_wiring_sums_both_orders_of_the_plates_and_nothing_else():
    text = netlist("Cw0 VSS vbn 9.78066e-14", "Cw0 VSS vbn 9.78066e-14\nCw1 vbn VSS 2e-15\nCw2 vbn x 5e-15")
    assert bias_decap.wiring(text) == pytest.approx(99.78066e-15)


def test_wiring_refuses_a_garbled_value():
    with pytest.raises(ValueError, match="not a plain number"):
        bias_decap.wiring(netlist("9.78066e-14", "9.78f"))


# kit parameters and cell size

def test_kit_mim_adds_the_corner_step():
    area, growth = bias_decap.kit_mim(KIT)
    assert area == pytest.approx(2.23e-15)
    assert growth == pytest.approx(0.245)


@pytest.mark.parametrize("old, new, message", [
    (".param sw_cap_mim_dw", ".param sw_cap_mim_dx", "no sw_cap_mim_dw"),
    ("{2e-15+corner_factor*2.3e-16}", "{2e-15*corner_factor}", "not a number plus"),
    ("{2e-15+corner_factor*2.3e-16}", "{nan+corner_factor*0}", "not a number plus"),
    ("{2e-15+corner_factor*2.3e-16}", "{-2e-15+corner_factor*0}", "positive and finite"),
])
def test_kit_mim_refuses_a_broken_file(old, new, message):
    with pytest.raises(ValueError, match=message):
        bias_decap.kit_mim(KIT.replace(old, new))


def test_each_corner_reads_its_own_capacitor_file():
    # signoff runs ss with high capacitance and ff with low
    table = corners()
    assert bias_decap.kit_file(table["tt"]).name == "parameters_cap_nom.spice"
    assert bias_decap.kit_file(table["ss_cold"]).name == "parameters_cap_high.spice"
    assert bias_decap.kit_file(table["ff_hot"]).name == "parameters_cap_low.spice"


def test_cell_area_reads_the_lef_size():
    assert bias_decap.cell_area((CASES / "cell.lef").read_text()) == pytest.approx(1190.0)


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 17.000 BY 70.000 ;\n", "", "no SIZE"),
    ("BY 70.000", "BY seventy", "not a plain number"),
])
def test_cell_area_refuses_a_broken_lef(old, new, message):
    with pytest.raises(ValueError, match=message):
        bias_decap.cell_area((CASES / "cell.lef").read_text().replace(old, new))


# figures

def test_device_capacitance_of_one_square():
    # 2 fF/um2 over (10 + 0.15) um squared
    one = [{"w": 10.0, "l": 10.0, "m": 1.0}]
    assert bias_decap.device_capacitance(one, 2e-15, 0.15) == pytest.approx(206.045e-15)
    two = [{"w": 10.0, "l": 10.0, "m": 2.0}]
    assert bias_decap.device_capacitance(two, 2e-15, 0.15) == pytest.approx(412.09e-15)


def test_filter_figures_of_two_picofarads():
    tau, corner_hz = bias_decap.filter_figures(2e-12)
    assert tau == pytest.approx(200e-9)
    assert corner_hz == pytest.approx(795.77e3, rel=1e-4)


def test_device_summary_groups_equal_sizes():
    found = bias_decap.devices(netlist("X2 vbn VSS sky130_fd_pr__cap_mim_m3_1 l=21.44 w=15.52",
                                       "X2 vbn VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=15.52"))
    assert bias_decap.device_summary(found) == "1 x 15.52/2; 2 x 15.52/21.44"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_smaller_capacitance_in_either_order(order):
    rows = [good_row(corner="ss_cold", cap_pf=2.38), good_row(corner="ff_hot", cap_pf=1.89)]
    assert bias_decap.least([rows[index] for index in order])["corner"] == "ff_hot"


def test_least_refuses_nan_and_nothing():
    with pytest.raises(ValueError, match="nan"):
        bias_decap.least([good_row(), good_row(corner="ff_hot", cap_pf=float("nan"))])
    with pytest.raises(ValueError, match="no rows"):
        bias_decap.least([])


def test_problems_model_agreement_just_inside_and_past():
    expected = 2.0299 + 0.0978
    assert bias_decap.problems(good_row(cap_pf=expected * 1.0099)) == []
    assert bias_decap.problems(good_row(cap_pf=expected * 0.9901)) == []
    assert "netlist holds" in bias_decap.problems(good_row(cap_pf=expected * 1.0101))[0]
    assert "netlist holds" in bias_decap.problems(good_row(cap_pf=expected * 0.9899))[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_problems_leak_just_inside_and_past(sign):
    assert bias_decap.problems(good_row(idc_a=sign * 0.99e-12)) == []
    assert "at dc" in bias_decap.problems(good_row(idc_a=sign * 1.01e-12))[0]


def test_simulated_figures_refuse_garbage():
    with pytest.raises(bias_decap.SimulationError, match="not a number"):
        bias_decap.figures("cap_f = v(vbn)\nidc_a = 0\n", bias_decap.NAMES)
    with pytest.raises(bias_decap.SimulationError, match="cap_f"):
        bias_decap.figures("idc_a = 0\n", bias_decap.NAMES)
    with pytest.raises(bias_decap.SimulationError, match="non-finite"):
        bias_decap.figures("cap_f = nan\nidc_a = 0\n", bias_decap.NAMES)


def test_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        bias_decap.main(["--netlist", str(tmp_path / "none.spice"), "--csv", str(tmp_path / "out.csv")])


def test_committed_table_has_its_banner_and_five_corners():
    lines = (ROOT / "analysis" / "bias_decap.csv").read_text().splitlines()
    assert lines[0] == bias_decap.BANNER
    assert [line.split(",")[0] for line in lines[2:]] == list(corners())


# layout plan against the schematic

def test_plan_at_the_default_height_matches_the_schematic():
    drawn = plan("[dict get $bias_decap::sizes height]")
    _, body = bias_decap.subckt_body((ROOT / "cells" / "bias_decap.spice").read_text())
    schematic = [" ".join(line.split()[4:]) for line in body]
    assert schematic == [f"w={drawn['width']:g} l={drawn['length']:g}"] * int(drawn["count"])


def test_plan_takes_a_second_capacitor_just_past_the_kit_length():
    # the kit's generator stops at 30 um a side
    assert plan(33.98)["count"] == 1 and plan(33.98)["length"] == pytest.approx(30.0)
    assert plan(33.99)["count"] == 2


def test_plan_refuses_a_height_just_below_the_shortest_capacitor():
    assert plan(5.98)["length"] == pytest.approx(2.0)
    with pytest.raises(RuntimeError, match="no capacitor"):
        plan(5.97)


# hand comparison on the extracted cell

def lin_values(path):
    text = path.read_text()
    values = {}
    for name in ("camimc", "cpmimc"):
        match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.M)
        assert match, f"{path} gives no {name}"
        values[name] = float(match[1])
    return values


def test_extracted_capacitance_matches_area_and_perimeter_by_hand(tmp_path):
    # hand value: camimc (F/um2) times w l plus cpmimc (F/um) times 2 (w + l), summed over the device
    # lines, with both values from the kit's rescap/res_*__cap_*__lin.spice; the extracted figure adds
    # about 98 fF of wiring, which magic reads as metal4 over the bottom plate where capm lies between
    netlist_path = ROOT / "build" / "extracted" / "bias_decap.spice"
    assert netlist_path.is_file(), "make extracted writes the netlist"
    found = bias_decap.devices(netlist_path.read_text())
    table = corners()
    cases = {"tt": "res_typical__cap_typical__lin.spice", "ff_cold": "res_low__cap_low__lin.spice"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        simulated = dict(zip(cases, pool.map(
            lambda name: bias_decap.simulate(table[name], netlist_path, tmp_path)["cap_f"], cases)))
    for name, file in cases.items():
        values = lin_values(combined() / "rescap" / file)
        hand = sum(device["m"] * (values["camimc"] * device["w"] * device["l"]
                                  + values["cpmimc"] * 2 * (device["w"] + device["l"])) for device in found)
        assert simulated[name] == pytest.approx(hand, rel=0.1), name
    assert simulated["ff_cold"] < simulated["tt"]
