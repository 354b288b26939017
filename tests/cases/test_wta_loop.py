import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import wta_loop  # noqa: E402
from analysis.kit import SimulationError, corners  # noqa: E402
from analysis.wta_loop import DRAWN, KICK_AT_S, KICK_WIDTH_S, WINNER, Bench, Candidate  # noqa: E402

EXTRACTED_FOLDER = ROOT / "build" / "extracted"

ELEMENT = """* wta_element, extracted by Magic
.subckt wta_element a d sink vsp VDD VSS
X0 VDD vsp vcl VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X1 vcl sink VSS VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 VDD vcl a VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X3 VSS sink a VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=2
X4 a sink VSS VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=2
X5 d a sink VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 VSS a VSS VSS sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.58 as=8.99 ps=64.32 w=3.5 l=3.5
Cw0 VDD VSS 5.8008e-15
Cw1 VDD a 4.4124e-16
Cw2 VDD sink 2.1661e-16
Cw3 VDD vcl 5.9895e-16
Cw4 VDD vsp 5.9228e-16
Cw5 VSS a 3.31747e-15
Cw6 VSS d 1.17779e-15
Cw7 VSS sink 5.04149e-15
Cw8 VSS vcl 2.79569e-15
Cw9 VSS vsp 1.51129e-15
Cw10 a d 5.144e-17
Cw11 a sink 2.22974e-15
Cw12 a vcl 1.6933e-16
Cw13 a vsp 3.1494e-16
Cw14 d sink 5.2592e-16
Cw15 d vcl 2.58e-17
Cw16 sink vcl 2.2061e-16
Cw17 sink vsp 8.064e-16
Cw18 vcl vsp 3.703e-17
.ends wta_element
"""
MS_LINE = "X4 a sink VSS VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=2"
MS_SWAPPED = "X4 VSS sink a VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=2"
MF_LINE = "X5 d a sink VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"
MF_SWAPPED = "X5 sink a d VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"
ROLE_LINES = {line.split()[0]: line for line in ELEMENT.splitlines() if line.startswith("X")}
# the extraction's devices by role, with M_S's first finger, the clamp follower and its bias the other way round
BY_ROLE = {"XMS0": "X3", "XMS1": "X4", "XMF": "X5", "XCA": "X6", "XCL": "X2", "XCF": "X1", "XCB": "X0"}
WIRING = [line for line in ELEMENT.splitlines() if line.startswith("Cw")]

PFET = "sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10"
MIRROR = f"""* input_mirror, extracted by Magic
.subckt input_mirror pd a vcasc vbn VDD VSS
X0 mi2 g mi3 VDD {PFET}
X1 mo4 g mo3 VDD {PFET}
X2 VDD g mo1 VDD {PFET}
X3 mo4 g mo5 VDD {PFET}
X4 g vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=4
X5 mi2 g mi1 VDD {PFET}
X6 mo2 g mo1 VDD {PFET}
X7 x VDD sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X8 mi4 g mi5 VDD {PFET}
X9 VDD g mi1 VDD {PFET}
X10 mo2 g mo3 VDD {PFET}
X11 mi4 g mi3 VDD {PFET}
X12 x g mi5 VDD {PFET}
X13 VDD x g VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X14 x vcasc pd VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X15 a g mo5 VDD {PFET}
Cw1 VDD a 4.0365e-16
.ends input_mirror
"""
OUTPUT_STACK = {"X1", "X2", "X3", "X6", "X10", "X15"}

LEAVES = {
    "group_sink": ".subckt group_sink sink vbn VSS\n"
                  "X0 sink vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4\n.ends group_sink\n",
    "merge_switch": ".subckt merge_switch sa sb vr VSS\n"
                    "X0 sa vr sb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends merge_switch\n",
    "output_load": ".subckt output_load d out bit vsp VDD VSS VDDD VSSD\n"
                   "X15 d d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1\n.ends output_load\n",
}


def devices(text, name):
    _, body = wta_loop.read_subckt(text, name)
    found = {}
    for line in body:
        parts = wta_loop.device(line)
        if parts:
            found[parts[0]] = parts[1:]
    return found


def body_lines(text, name):
    return wta_loop.read_subckt(text, name)[1]


def leaves(folder, skip=()):
    (folder / "wta_element.spice").write_text(ELEMENT)
    (folder / "input_mirror.spice").write_text(MIRROR)
    for name, text in LEAVES.items():
        if name not in skip:
            (folder / f"{name}.spice").write_text(text)
    return folder


def instances(lines, prefix):
    return [line for line in lines if line.split() and line.split()[0].startswith(prefix)]


# transistor lines

def test_device_reads_a_transistor_line():
    name, nodes, model, parameters = wta_loop.device(MF_LINE)
    assert (name, nodes, model) == ("X5", ["d", "a", "sink", "VSS"], "sky130_fd_pr__nfet_01v8")
    assert parameters["w"] == "2" and parameters["l"] == "0.5" and parameters["as"] == "0.58"


@pytest.mark.parametrize("line", [
    "Cw0 VSS a 1.37408e-15",
    "X7 x VDD sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2",
    "X2 out net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89",
    "xo10 d10 out10 bit10 vsp VDD 0 VDDD 0 output_load",
    "xsink0 sink0 vbn 0 group_sink",
])
def test_device_passes_over_other_lines(line):
    assert wta_loop.device(line) is None


def test_format_device_writes_back_what_device_read():
    assert wta_loop.format_device(*wta_loop.device(MS_LINE)) == MS_LINE


# element

def renamed(body):
    """Each device line of an element's body under the extraction's name, for comparison with ELEMENT."""
    return [" ".join([BY_ROLE.get(line.split()[0], line.split()[0])] + line.split()[1:]) for line in body]


def test_drawn_element_names_every_device_by_role():
    text = wta_loop.element(DRAWN, ELEMENT)
    found = devices(text, "wta_element")
    assert set(found) == set(BY_ROLE)
    for name, extracted in BY_ROLE.items():
        assert found[name] == tuple(wta_loop.device(ROLE_LINES[extracted])[1:]), name
    assert text.splitlines()[0] == ".subckt wta_element a d sink vsp VDD VSS"
    assert text.splitlines()[-1] == ".ends wta_element"


def test_drawn_element_keeps_every_device_and_capacitor_as_extracted():
    body = body_lines(wta_loop.element(DRAWN, ELEMENT), "wta_element")
    assert sorted(renamed(body)) == sorted(body_lines(ELEMENT, "wta_element"))


@pytest.mark.parametrize("old, new", [(MS_LINE, MS_SWAPPED), (MF_LINE, MF_SWAPPED)])
def test_drain_and_source_either_way_round_are_accepted(old, new):
    text = ELEMENT.replace(old, new)
    body = body_lines(wta_loop.element(DRAWN, text), "wta_element")
    assert sorted(renamed(body)) == sorted(body_lines(text, "wta_element"))


def test_swapped_m_s_and_m_f_together_are_accepted():
    text = ELEMENT.replace(MS_LINE, MS_SWAPPED).replace(MF_LINE, MF_SWAPPED)
    found = devices(wta_loop.element(DRAWN, text), "wta_element")
    assert found["XMS0"][0] == found["XMS1"][0] == ["VSS", "sink", "a", "VSS"]
    assert found["XMS1"][2]["ad"] == "3.48"
    assert found["XMF"][0] == ["sink", "a", "d", "VSS"]


@pytest.mark.parametrize("names, role", [
    (["X5"], "M_F"), (["X3", "X4"], "M_S"), (["X6"], "capacitor on a"), (["X2"], "the clamp"),
    (["X1"], "clamp follower"), (["X0"], "follower bias"),
])
def test_element_that_lacks_a_role_is_refused(names, role):
    text = ELEMENT
    for name in names:
        text = text.replace(ROLE_LINES[name] + "\n", "")
    with pytest.raises(ValueError, match=f"lacks .*{role}"):
        wta_loop.element(DRAWN, text)


def test_element_with_one_finger_of_m_s_is_refused():
    with pytest.raises(ValueError, match=r"1 of M_S \(X3\), expected 2"):
        wta_loop.element(DRAWN, ELEMENT.replace(MS_LINE + "\n", ""))


@pytest.mark.parametrize("extra, message", [
    (MF_LINE.replace("X5", "X7"), r"2 of M_F \(X5, X7\)"),
    (MS_SWAPPED.replace("X4", "X7"), r"3 of M_S \(X3, X4, X7\)"),
    (ROLE_LINES["X6"].replace("X6", "X7"), r"2 of the capacitor on a \(X7, X6\)"),
    ("X7 d VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "X7"),
    ("X7 a VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5", "X7"),
    ("R0 a VSS 1e3", "R0"),
])
def test_element_with_an_extra_device_is_refused(extra, message):
    with pytest.raises(ValueError, match=message):
        wta_loop.element(DRAWN, ELEMENT.replace(MF_LINE, MF_LINE + "\n" + extra))


@pytest.mark.parametrize("old, new", [
    (ROLE_LINES["X1"], ROLE_LINES["X1"].replace(" VDD sky130", " VSS sky130")),
    (ROLE_LINES["X2"], ROLE_LINES["X2"].replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")),
    (ROLE_LINES["X2"], ROLE_LINES["X2"].replace("VDD vcl a", "VDD sink a")),
    (MF_LINE, MF_LINE.replace("X5 d a sink", "X5 d a VSS")),
])
def test_device_off_its_terminals_or_model_is_refused(old, new):
    with pytest.raises(ValueError, match=new.split()[0]):
        wta_loop.element(DRAWN, ELEMENT.replace(old, new))


def test_clamp_devices_on_two_nets_are_refused():
    text = ELEMENT.replace(ROLE_LINES["X0"], ROLE_LINES["X0"].replace("vsp vcl", "vsp vcl2"))
    with pytest.raises(ValueError, match="share one net"):
        wta_loop.element(DRAWN, text)


def test_wiring_on_an_unknown_net_is_refused():
    with pytest.raises(ValueError, match="net_7"):
        wta_loop.element(DRAWN, ELEMENT.replace("Cw4 VDD vsp", "Cw4 VDD net_7"))


@pytest.mark.parametrize("old, new, message", [
    ("w=3.5 l=3.5", "w=3.6 l=3.5", "capacitor on a of wta_element is 3.6/3.5"),
    ("w=0.42 l=8", "w=0.42 l=6", "clamp of wta_element is 0.42/6"),
    ("w=4 l=0.5", "w=3 l=0.5", "clamp follower of wta_element is 3/0.5"),
    ("w=0.42 l=4", "w=0.42 l=5", "follower bias of wta_element is 0.42/5"),
    (MS_LINE, MS_LINE.replace("w=12", "w=10"), "M_S of wta_element is 22/2"),
])
def test_drawn_sizes_other_than_the_drawn_candidate_names_are_refused(old, new, message):
    with pytest.raises(ValueError, match=message):
        wta_loop.element(DRAWN, ELEMENT.replace(old, new))


@pytest.mark.parametrize("length", ["l=2.5", "l=1.5"])
@pytest.mark.parametrize("name", ["X3", "X4"])
def test_drawn_fingers_of_unequal_length_are_refused(name, length):
    text = ELEMENT.replace(ROLE_LINES[name], ROLE_LINES[name].replace("l=2", length))
    with pytest.raises(ValueError, match="differ in length"):
        wta_loop.element(DRAWN, text)


@pytest.mark.parametrize("changes", [{"ms": (24.0, 4.0)}, {"cap": ()}, {"clamp_scope": "group"},
                                     {"clamp_follower": ()}, {"ms_model": "nfet_01v8_lvt"}])
def test_drawn_candidate_must_name_the_drawn_cell(changes):
    with pytest.raises(ValueError):
        wta_loop.element(replace(DRAWN, **changes), ELEMENT)


def test_candidate_gets_its_m_s_size_and_diffusion():
    found = devices(wta_loop.element(Candidate("wide", ms=(24.0, 2.0)), ELEMENT), "wta_element")
    nodes, model, parameters = found["XMS0"]
    assert nodes == ["a", "sink", "VSS", "VSS"] and model == "sky130_fd_pr__nfet_01v8"
    assert (parameters["w"], parameters["l"]) == ("24", "2")
    # 0.29 um of diffusion on each side
    assert float(parameters["ad"]) == pytest.approx(0.29 * 24) and float(parameters["as"]) == pytest.approx(0.29 * 24)
    assert float(parameters["pd"]) == pytest.approx(2 * 24 + 2 * 0.29)
    assert float(parameters["ps"]) == pytest.approx(2 * 24 + 2 * 0.29)
    assert found["XMF"] == devices(wta_loop.element(DRAWN, ELEMENT), "wta_element")["XMF"]


def test_candidate_diffusion_is_that_of_an_outer_finger_side():
    rebuilt = devices(wta_loop.element(Candidate("same", ms=(12.0, 2.0)), ELEMENT), "wta_element")["XMS0"]
    drawn = wta_loop.device(MS_LINE)
    assert rebuilt[:2] == (drawn[1], drawn[2])
    assert (float(rebuilt[2]["as"]), float(rebuilt[2]["ps"])) == (float(drawn[3]["as"]), float(drawn[3]["ps"]))


def test_candidate_drops_the_drawn_devices_and_keeps_the_wiring():
    body = body_lines(wta_loop.element(Candidate("plain"), ELEMENT), "wta_element")
    assert [line.split()[0] for line in body if line.startswith("X")] == ["XMF", "XMS0"]
    # the clamp net is the drawn cell's own, so its wiring leaves with it
    assert [line for line in body if line.startswith("C")] == [line for line in WIRING if "vcl" not in line.split()]


def test_candidate_starts_from_a_swapped_extraction():
    text = ELEMENT.replace(MS_LINE, MS_SWAPPED).replace(MF_LINE, MF_SWAPPED)
    found = devices(wta_loop.element(Candidate("wide", ms=(24.0, 2.0)), text), "wta_element")
    assert set(found) == {"XMS0", "XMF"}
    assert found["XMS0"][0] == ["a", "sink", "VSS", "VSS"]
    assert found["XMF"][0] == ["sink", "a", "d", "VSS"]


def test_candidate_model_of_m_s():
    found = devices(wta_loop.element(Candidate("lvt", ms_model="nfet_01v8_lvt"), ELEMENT), "wta_element")
    assert found["XMS0"][1] == "sky130_fd_pr__nfet_01v8_lvt"
    assert found["XMF"][1] == "sky130_fd_pr__nfet_01v8"


def test_gate_capacitor_on_a():
    body = body_lines(wta_loop.element(Candidate("cap", cap=("nfet_01v8", 3.3, 3.3)), ELEMENT), "wta_element")
    expected = "XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=3.3"
    assert [line for line in body if line.startswith("XCA")] == [expected]


def test_mim_capacitor_on_a():
    body = body_lines(wta_loop.element(Candidate("mim", cap=("cap_mim_m3_1", 10.0, 10.0)), ELEMENT), "wta_element")
    assert [line for line in body if line.startswith("XCA")] == ["XCA a VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]


def test_fixed_clamp_takes_its_gate_from_vsp():
    body = body_lines(wta_loop.element(Candidate("clamp", clamp=(0.42, 4.0)), ELEMENT), "wta_element")
    added = [line for line in body if line.split()[0] in ("XCL", "XCF", "XCB")]
    assert added == ["XCL VDD vsp a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4"]


def test_group_clamp_has_one_line_in_the_element():
    candidate = Candidate("group", clamp=(0.42, 4.0), clamp_follower=(2.0, 1.0))
    body = body_lines(wta_loop.element(candidate, ELEMENT), "wta_element")
    added = [line for line in body if line.split()[0] in ("XCL", "XCF", "XCB")]
    assert added == ["XCL VDD vsp a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4"]
    assert not [line for line in body if "vcl" in line.split()]


def test_pixel_clamp_puts_its_follower_on_the_drawn_clamp_net():
    candidate = Candidate("pixel", clamp=(0.42, 8.0), clamp_follower=(3.0, 0.5), clamp_scope="pixel")
    text = wta_loop.element(candidate, ELEMENT)
    found = devices(text, "wta_element")
    assert found["XCF"][:2] == (["VSS", "sink", "vcl", "VDD"], "sky130_fd_pr__pfet_01v8")
    assert (found["XCF"][2]["w"], found["XCF"][2]["l"]) == ("3", "0.5")
    assert found["XCB"][:2] == (["vcl", "vsp", "VDD", "VDD"], "sky130_fd_pr__pfet_01v8")
    assert found["XCL"][:2] == (["VDD", "vcl", "a", "VSS"], "sky130_fd_pr__nfet_01v8")
    assert (found["XCL"][2]["w"], found["XCL"][2]["l"]) == ("0.42", "8")
    assert [line for line in body_lines(text, "wta_element") if line.startswith("C")] == WIRING


def test_pixel_clamp_follows_the_extraction_name_of_the_clamp_net():
    candidate = Candidate("pixel", clamp=(0.42, 8.0), clamp_follower=(4.0, 0.5), clamp_scope="pixel")
    text = ELEMENT.replace(" vcl ", " net_3 ")
    found = devices(wta_loop.element(candidate, text), "wta_element")
    assert found["XCF"][0][2] == found["XCB"][0][0] == found["XCL"][0][1] == "net_3"


def test_unknown_clamp_scope_is_refused():
    candidate = Candidate("typo", clamp=(0.42, 8.0), clamp_follower=(4.0, 0.5), clamp_scope="pixels")
    with pytest.raises(ValueError):
        wta_loop.element(candidate, ELEMENT)


def test_opened_element_drives_both_fingers_from_gs():
    text = wta_loop.element(DRAWN, ELEMENT, opened=True)
    found = devices(text, "wta_element_open")
    assert found["XMS0"][0] == ["VSS", "gs", "a", "VSS"]
    assert found["XMS1"][0] == ["a", "gs", "VSS", "VSS"]
    assert found["XMF"][0] == ["d", "a", "sink", "VSS"]
    assert found["XCF"][0] == ["vcl", "sink", "VSS", "VDD"]
    assert text.splitlines()[0] == ".subckt wta_element_open a d sink vsp VDD VSS gs"
    assert text.splitlines()[-1] == ".ends wta_element_open"


def test_opened_candidate_keeps_its_size():
    found = devices(wta_loop.element(Candidate("wide", ms=(24.0, 2.0)), ELEMENT, opened=True), "wta_element_open")
    assert found["XMS0"][0] == ["a", "gs", "VSS", "VSS"]
    assert (found["XMS0"][2]["w"], found["XMS0"][2]["l"]) == ("24", "2")


@pytest.mark.parametrize("text", [
    ELEMENT.replace("wta_element a d sink vsp VDD VSS", "wta_element a d sink vsp VSS VDD"),
    ELEMENT.replace("wta_element a d sink vsp VDD VSS", "wta_element a d sink VDD VSS"),
    ELEMENT.replace("wta_element a d sink vsp VDD VSS", "wta_element a d sink VSS"),
    ELEMENT.replace(".subckt wta_element", ".subckt wta_elements"),
    ELEMENT.replace(".ends wta_element", ""),
    ELEMENT + ELEMENT,
    "",
])
def test_garbled_element_is_refused(text):
    with pytest.raises(ValueError):
        wta_loop.element(DRAWN, text)


def test_extracted_cell_is_read():
    path = EXTRACTED_FOLDER / "wta_element.spice"
    assert path.is_file(), f"{path} is missing (make extracted writes it)"
    assert set(devices(wta_loop.element(DRAWN, path.read_text()), "wta_element")) == set(BY_ROLE)


# input mirror

def test_mirror_gain_two_repeats_exactly_the_output_stack():
    found = devices(wta_loop.mirror(Candidate("g2", gain=2), MIRROR), "input_mirror")
    assert {name for name, parts in found.items() if parts[2].get("m") == "2"} == OUTPUT_STACK
    assert not [name for name, parts in found.items() if name not in OUTPUT_STACK and "m" in parts[2]]


def test_mirror_at_gain_one_is_the_extraction():
    text = wta_loop.mirror(DRAWN, MIRROR)
    assert body_lines(text, "input_mirror") == body_lines(MIRROR, "input_mirror")
    assert text.splitlines()[0] == ".subckt input_mirror pd a vcasc vbn VDD VSS"


def test_mirror_gain_leaves_the_other_parameters():
    plain = devices(MIRROR, "input_mirror")
    found = devices(wta_loop.mirror(Candidate("g3", gain=3), MIRROR), "input_mirror")
    for name in OUTPUT_STACK:
        assert found[name][:2] == plain[name][:2]
        assert found[name][2] == dict(plain[name][2], m="3")


@pytest.mark.parametrize("text", [
    MIRROR.replace(f"X15 a g mo5 VDD {PFET}\n", ""),
    MIRROR.replace(f"X15 a g mo5 VDD {PFET}", f"X15 a g mo5 VDD {PFET}\nX16 mo5 g mo4 VDD {PFET}"),
    MIRROR.replace(".subckt input_mirror", ".subckt input_mirror_x"),
    MIRROR.replace(".ends input_mirror", ""),
])
def test_garbled_mirror_is_refused(text):
    with pytest.raises(ValueError):
        wta_loop.mirror(DRAWN, text)


# bench pixels and inputs

def test_centroid_bench_holds_the_winner_group():
    bench = Bench(DRAWN, "centroid", {})
    assert bench.pixels() == [0, 5, 10, 15]
    assert bench.groups() == [0]
    assert WINNER in bench.pixels()


def test_maximum_bench_holds_the_line():
    bench = Bench(DRAWN, "maximum", {})
    assert bench.pixels() == list(range(20))
    assert bench.groups() == [0, 1, 2, 3, 4]


def test_unknown_mode_is_refused():
    bench = Bench(DRAWN, "median", {})
    with pytest.raises(ValueError):
        bench.pixels()
    with pytest.raises(ValueError):
        bench.groups()


def test_inputs_give_the_losers_a_tenth():
    found = wta_loop.inputs(1e-9)
    assert sorted(found) == list(range(20))
    assert found[WINNER] == 1e-9
    assert [pixel for pixel, current in found.items() if current != pytest.approx(1e-10)] == [WINNER]


def test_inputs_take_another_ratio_and_winner():
    found = wta_loop.inputs(4e-9, ratio=0.5, winner=3)
    assert found[3] == 4e-9 and found[WINNER] == pytest.approx(2e-9)


def test_kick_window_grows_below_one_nanoampere():
    assert wta_loop.kick_window(36e-9) == pytest.approx(20e-6)
    assert wta_loop.kick_window(1e-9) == pytest.approx(20e-6)
    assert wta_loop.kick_window(0.1e-9) == pytest.approx(200e-6)


# bench netlist

def test_centroid_netlist_holds_one_group(tmp_path):
    lines = wta_loop.netlist(Bench(DRAWN, "centroid", wta_loop.inputs(1e-9)), corners()["tt"], leaves(tmp_path))
    assert [line.split()[0] for line in instances(lines, "xe")] == ["xe0", "xe5", "xe10", "xe15"]
    assert "xe10 a10 d10 sink0 vsp VDD 0 wta_element" in lines
    assert [line.split()[1] for line in instances(lines, "xsink")] == ["sink0"]
    assert not instances(lines, "xmerge")
    assert "vr vr 0 0" in lines
    assert "iph10 pd10 0 dc 1e-09" in lines and "iph5 pd5 0 dc 1e-10" in lines


def test_maximum_netlist_merges_every_group_at_the_hub(tmp_path):
    corner = corners()["tt"]
    lines = wta_loop.netlist(Bench(DRAWN, "maximum", wta_loop.inputs(1e-9)), corner, leaves(tmp_path))
    assert len(instances(lines, "xe")) == 20
    assert len(instances(lines, "xsink")) == 5
    merges = instances(lines, "xmerge")
    assert sorted(line.split()[1] for line in merges) == ["sink0", "sink1", "sink3", "sink4"]
    assert {line.split()[2] for line in merges} == {"sink2"}
    assert f"vr vr 0 {corner['vdd']}" in lines


def test_opened_netlist_opens_only_the_winner(tmp_path):
    lines = wta_loop.netlist(Bench(DRAWN, "centroid", {}, opened=True), corners()["tt"], leaves(tmp_path))
    opened = [line for line in instances(lines, "xe") if line.endswith("wta_element_open")]
    assert opened == [f"xe{WINNER} a{WINNER} d{WINNER} sink0 vsp VDD 0 gs wta_element_open"]
    assert "vi gs sink0 dc 0 ac 0" in lines and "ii 0 gs dc 0 ac 0" in lines


@pytest.mark.parametrize("candidate, gate", [
    (DRAWN, "vsp"),
    (Candidate("plain"), "vsp"),
    (Candidate("fixed", clamp=(0.42, 4.0)), "vclamp"),
    (Candidate("group", clamp=(0.42, 4.0), clamp_follower=(2.0, 1.0)), "vclamp3"),
    (Candidate("pixel", clamp=(0.42, 8.0), clamp_follower=(4.0, 0.5), clamp_scope="pixel"), "vsp"),
])
def test_clamp_gate_goes_on_the_vsp_port(tmp_path, candidate, gate):
    lines = wta_loop.netlist(Bench(candidate, "maximum", wta_loop.inputs(1e-9)), corners()["tt"], leaves(tmp_path))
    assert "xe8 a8 d8 sink3 {} VDD 0 wta_element".format(gate) in lines


def test_group_clamp_follower_sits_on_the_group_net(tmp_path):
    candidate = Candidate("group", clamp=(0.42, 4.0), clamp_follower=(2.0, 1.0))
    lines = wta_loop.netlist(Bench(candidate, "centroid", wta_loop.inputs(1e-9)), corners()["tt"], leaves(tmp_path))
    assert "xcf0 0 sink0 vclamp0 vclamp0 sky130_fd_pr__pfet_01v8 w=2 l=1" in lines
    assert "xcb0 vclamp0 vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4" in lines


def test_output_loads_bring_in_the_output_load(tmp_path):
    lines = wta_loop.netlist(Bench(DRAWN, "centroid", wta_loop.inputs(1e-9), loads="output"), corners()["tt"],
                             leaves(tmp_path))
    assert any(line.startswith(".subckt output_load") for line in "\n".join(lines).splitlines())
    assert len([line for line in instances(lines, "xo") if line.endswith("output_load")]) == 4
    assert len(instances(lines, "cbit")) == 4
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodesets) == 4
    assert nodesets[2] == ".nodeset v(out10)=1.7"
    assert all(line.endswith(")=0") for index, line in enumerate(nodesets) if index != 2)
    unset = wta_loop.netlist(Bench(DRAWN, "centroid", wta_loop.inputs(1e-9), loads="output", nodesets=False),
                             corners()["tt"], leaves(tmp_path))
    assert not [line for line in unset if line.startswith(".nodeset")]


def test_output_loads_need_a_winner(tmp_path):
    with pytest.raises(ValueError, match="winners"):
        wta_loop.netlist(Bench(DRAWN, "centroid", {}, loads="output"), corners()["tt"], leaves(tmp_path))
    lines = wta_loop.netlist(Bench(DRAWN, "centroid", {}, loads="output", winners=(5,)), corners()["tt"],
                             leaves(tmp_path))
    assert [line for line in lines if line.startswith(".nodeset v(out5)=1.7")]


@pytest.mark.parametrize("first, second", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_expected_winner_is_the_largest_input_of_each_group(first, second):
    inputs = {pixel: 0.1e-9 for pixel in range(20)}
    inputs[5], inputs[15] = first, second
    assert Bench(DRAWN, "centroid", inputs).expected_winners() == {5 if first > second else 15}
    inputs[3] = 5e-9
    assert Bench(DRAWN, "maximum", inputs).expected_winners() == {3}


def test_unknown_loads_are_refused(tmp_path):
    with pytest.raises(ValueError):
        wta_loop.netlist(Bench(DRAWN, "centroid", {}, loads="resistor"), corners()["tt"], leaves(tmp_path))


def test_missing_leaf_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="merge_switch"):
        wta_loop.netlist(Bench(DRAWN, "centroid", {}), corners()["tt"], leaves(tmp_path, skip={"merge_switch"}))


# operating point

def printed(mode="centroid", loads="diode", **changes):
    """A `print all` of a bench at 1.8 V with the winner high; None drops a name."""
    bench = Bench(DRAWN, mode, {}, loads=loads)
    values = {"vdd": 1.8, "vbn": 0.6, "gs": 0.29, "vdd#branch": -3.8e-6, "vi#branch": 1.2e-15,
              "m.xe10.xms0.msky130_fd_pr__nfet_01v8#body": 1.7e-13, "xe10.vcl": 0.83}
    for group in bench.groups():
        values[f"sink{group}"] = 0.29
    for pixel in bench.pixels():
        values[f"a{pixel}"] = 0.99 if pixel == WINNER else 0.003
        values[f"d{pixel}"] = 1.26 if pixel == WINNER else 1.8
        if loads == "output":
            values[f"out{pixel}"] = 1.6 if pixel == WINNER else 0.02
    values.update(changes)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return bench, "\n".join(lines) + "\n"


def state(mode="centroid", loads="diode", **changes):
    bench, output = printed(mode, loads, **changes)
    return wta_loop.operating_point(output, bench, 1.8)


def test_operating_point_reads_the_winner_and_its_group():
    found = state()
    assert found == {"sink_v": 0.29, "winner_a_v": 0.99, "winner_d_v": 1.26, "loser_a_v": 0.003, "supply_a": 3.8e-6}


@pytest.mark.parametrize("name, value", [("d5", 1.8 + 0.11), ("a5", -0.11), ("sink0", 1.91), ("vbn", -0.11)])
def test_node_beyond_a_rail_is_refused(name, value):
    with pytest.raises(SimulationError, match="beyond the rails"):
        state(**{name: value})


@pytest.mark.parametrize("name, value", [("d5", 1.8 + 0.09), ("a5", -0.09)])
def test_node_just_inside_a_rail_passes(name, value):
    state(**{name: value})


def test_branch_currents_are_not_held_to_the_rails():
    assert state(**{"vi#branch": 2.5})["supply_a"] == 3.8e-6


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_highest_loser_is_picked_either_way(first, second):
    assert state(a5=first, a15=second)["loser_a_v"] == 0.05


def test_winner_is_never_a_loser():
    assert state(a10=1.5, a0=0.01)["loser_a_v"] == 0.01


@pytest.mark.parametrize("first, second", [(0.07, 0.04), (0.04, 0.07)])
def test_highest_loser_over_the_line(first, second):
    found = state("maximum", a3=first, a19=second, sink2=0.31, sink4=0.28)
    assert found["loser_a_v"] == 0.07
    assert found["sink_v"] == 0.29


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_highest_loser_output_is_picked_either_way(first, second):
    found = state(loads="output", out5=first, out15=second)
    assert found["loser_out_v"] == 0.2
    assert found["winner_out_v"] == 1.6


@pytest.mark.parametrize("name", ["a5", "a10", "sink0", "vdd#branch"])
def test_missing_node_is_refused(name):
    with pytest.raises(SimulationError, match="holds no"):
        state(**{name: None})


def test_missing_node_of_the_line_is_refused():
    with pytest.raises(SimulationError, match="holds no"):
        state("maximum", sink3=None)


@pytest.mark.parametrize("loads, name", [("diode", "d10"), ("output", "out10"), ("output", "out5")])
def test_missing_winner_d_or_output_is_refused(loads, name):
    with pytest.raises(SimulationError):
        state(loads=loads, **{name: None})


@pytest.mark.parametrize("value", ["0.0x3", "v(a5)", "nan"])
def test_garbled_node_is_refused(value):
    with pytest.raises(SimulationError):
        state(a5=value)


def test_nan_supply_current_is_refused():
    with pytest.raises(SimulationError):
        state(**{"vdd#branch": "nan"})


# gmin stepping

SINGULAR = "Warning: singular matrix:  check nodes xo10.r1#inner and xo10.r1#inner"


def test_run_without_a_singular_matrix_passes():
    wta_loop.check_stepping("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "op.sp")


@pytest.mark.parametrize("notes", [
    ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
     "Note: True gmin stepping completed"],
    ["Note: Dynamic gmin stepping completed"],
])
def test_singular_matrix_then_completed_stepping_passes(notes):
    wta_loop.check_stepping("\n".join(["Note: Starting dynamic gmin stepping", SINGULAR] + notes) + "\n", "op.sp")


@pytest.mark.parametrize("notes", [
    ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"],
    ["Warning: Dynamic gmin stepping failed"],
    [],
])
def test_singular_matrix_without_completed_stepping_raises(notes):
    with pytest.raises(SimulationError, match="singular matrix"):
        wta_loop.check_stepping("\n".join([SINGULAR] + notes) + "\n", "op.sp")


def test_completed_stepping_before_the_warning_does_not_count():
    output = "\n".join(["Note: True gmin stepping completed", SINGULAR, "Warning: Dynamic gmin stepping failed"])
    with pytest.raises(SimulationError):
        wta_loop.check_stepping(output, "op.sp")


def test_every_singular_matrix_needs_its_own_stepping():
    completed = [SINGULAR, "Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed"]
    failed = [SINGULAR, "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]
    wta_loop.check_stepping("\n".join(completed + completed), "op.sp")
    for output in (completed + failed, failed + completed):
        with pytest.raises(SimulationError):
            wta_loop.check_stepping("\n".join(output), "op.sp")


# loop margin

def pole_loop(gain, *poles):
    frequencies = [10 ** (index / 20) for index in range(181)]
    gains = []
    for frequency in frequencies:
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        gains.append(value)
    return frequencies, gains


@pytest.mark.parametrize("gain", [0.999, 0.5])
def test_loop_gain_below_one_has_no_margin(gain):
    assert wta_loop.loop_margin(*pole_loop(gain, 1e3)) == (None, None)


def test_loop_that_rises_above_one_past_the_lowest_frequency_is_refused():
    frequencies, gains = pole_loop(0.9, 1e3)
    gains[60] = complex(1.2, -0.5)
    with pytest.raises(ValueError):
        wta_loop.loop_margin(frequencies, gains)


def test_loop_gain_just_above_one_has_a_margin():
    unity, margin = wta_loop.loop_margin(*pole_loop(1.001, 1e3))
    assert unity == pytest.approx(1e3 * math.sqrt(1.001 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(unity / 1e3)), abs=0.05)


def test_loop_margin_of_a_two_pole_loop_by_hand():
    unity, margin = wta_loop.loop_margin(*pole_loop(1000, 100, 1e5))
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (100 * 1e5) ** 2, 1 / 100 ** 2 + 1 / 1e10, 1 - 1000 ** 2
    expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert unity == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 100) + math.atan(expected / 1e5)), abs=0.05)


@pytest.mark.parametrize("frequencies, gains", [
    ([], []),
    ([1.0, 10.0], [complex(math.nan, 0), 0.5]),
    ([1.0, 10.0, 100.0], [10, complex(math.inf, 0), 0.5]),
    ([1.0], [10]),
])
def test_garbled_loop_gain_is_refused(frequencies, gains):
    with pytest.raises(ValueError):
        wta_loop.loop_margin(frequencies, gains)


@pytest.mark.parametrize("frequencies, gains", [
    ([1.0, 10.0, 100.0], [0.5, 0.4]),
    ([100.0, 10.0, 1.0], [0.5, 0.4, 0.3]),
    ([], [0.5, 0.4]),
    ([1.0], [0.5]),
])
def test_garbled_sweep_below_one_is_refused(frequencies, gains):
    with pytest.raises(ValueError):
        wta_loop.loop_margin(frequencies, gains)


def margin_row(margin, corner="tt"):
    return {"corner": corner, "mode": "centroid", "current": 1e-9, "phase_margin_deg": margin}


@pytest.mark.parametrize("first, second", [(50.0, 38.5), (38.5, 50.0)])
def test_least_picks_the_least_margin_either_way(first, second):
    rows = [margin_row(first, "tt"), margin_row(None, "ss_cold"), margin_row(second, "ff_hot")]
    assert wta_loop.least(rows)["phase_margin_deg"] == 38.5


def test_least_skips_rows_without_a_crossing():
    rows = [margin_row(None), margin_row(-12.0, "ss_hot"), margin_row(None)]
    assert wta_loop.least(rows)["corner"] == "ss_hot"


def test_least_of_loops_without_a_crossing_is_none():
    assert wta_loop.least([margin_row(None), margin_row(None)]) is None


def test_least_of_no_rows_raises():
    with pytest.raises(ValueError):
        wta_loop.least([])


def test_least_of_a_row_without_a_margin_raises():
    with pytest.raises(KeyError):
        wta_loop.least([{"corner": "tt"}])


# kick

def kick(a_end=1.0, sink_end=0.3, end=None, a_peak=1.05, sink_peak=0.32):
    """a at 1 V and the group net at 0.3 V, pushed during the kick and left at the given levels."""
    end = end if end is not None else KICK_AT_S + 20e-6
    times = [0.0, 0.25e-6, KICK_AT_S, KICK_AT_S + 0.5e-6, KICK_AT_S + KICK_WIDTH_S, KICK_AT_S + 2e-6, end]
    winner_a = [1.0, 1.0, 1.0, a_peak, a_peak, 1.0, a_end]
    sink = [0.3, 0.3, 0.3, sink_peak, sink_peak, 0.3, sink_end]
    return times, winner_a, sink


def test_kick_that_returns_within_10_mv_holds():
    held, deviation, peak = wta_loop.kick_verdict(*kick(a_end=1.0095), KICK_AT_S)
    assert held
    assert deviation == pytest.approx(0.0095)
    assert peak == pytest.approx(0.05)


def test_kick_that_returns_exactly_to_the_hold_holds():
    # both levels are exact in binary and the deviation equals the hold
    held, deviation, _ = wta_loop.kick_verdict(*kick(a_end=1.0078125), KICK_AT_S, hold=0.0078125)
    assert held and deviation == 0.0078125


@pytest.mark.parametrize("changes", [{"a_end": 1.0105}, {"a_end": 1.0 - 0.0105}, {"sink_end": 0.3105},
                                     {"sink_end": 0.3 - 0.0105}])
def test_kick_left_10_5_mv_off_is_not_held(changes):
    held, deviation, _ = wta_loop.kick_verdict(*kick(**changes), KICK_AT_S)
    assert not held
    assert deviation == pytest.approx(0.0105)


@pytest.mark.parametrize("a_end, sink_end", [(1.004, 0.3105), (1.0105, 0.304)])
def test_kick_deviation_is_the_larger_either_way(a_end, sink_end):
    held, deviation, _ = wta_loop.kick_verdict(*kick(a_end=a_end, sink_end=sink_end), KICK_AT_S)
    assert not held and deviation == pytest.approx(0.0105)


@pytest.mark.parametrize("a_peak, sink_peak", [(1.08, 0.33), (1.03, 0.38)])
def test_kick_peak_is_the_larger_either_way(a_peak, sink_peak):
    _, _, peak = wta_loop.kick_verdict(*kick(a_peak=a_peak, sink_peak=sink_peak), KICK_AT_S)
    assert peak == pytest.approx(0.08)


def test_kick_hold_is_a_parameter():
    assert not wta_loop.kick_verdict(*kick(a_end=1.006), KICK_AT_S, hold=0.005)[0]


def test_run_that_ends_with_the_kick_is_refused():
    times, winner_a, sink = kick()
    with pytest.raises(ValueError):
        wta_loop.kick_verdict(times[:5], winner_a[:5], sink[:5], KICK_AT_S)


def test_run_just_past_the_kick_is_read():
    times, winner_a, sink = kick()
    times[5] = KICK_AT_S + KICK_WIDTH_S + 1e-9
    held, _, _ = wta_loop.kick_verdict(times[:6], winner_a[:6], sink[:6], KICK_AT_S)
    assert held


def test_run_that_starts_after_the_kick_is_refused():
    times, winner_a, sink = kick()
    with pytest.raises(ValueError):
        wta_loop.kick_verdict(times[3:], winner_a[3:], sink[3:], KICK_AT_S)


def test_empty_kick_run_is_refused():
    with pytest.raises(ValueError):
        wta_loop.kick_verdict([], [], [], KICK_AT_S)


@pytest.mark.parametrize("channel", [1, 2])
def test_kick_waveforms_of_unequal_length_are_refused(channel):
    columns = list(kick(a_end=1.02, sink_end=0.32))
    columns[channel] = columns[channel][:-1]
    with pytest.raises(ValueError):
        wta_loop.kick_verdict(*columns, KICK_AT_S)


# verdict

def loop_row(margin=60.0, **changes):
    row = {"corner": "tt", "mode": "centroid", "current": 1e-9, "phase_margin_deg": margin}
    row.update(changes)
    return row


def test_margin_just_below_45_degrees_is_flagged():
    assert wta_loop.verdict([loop_row(44.9)]) == ["tt centroid 1 nA: 44.9 degrees"]


@pytest.mark.parametrize("margin", [45.0, 90.0, None])
def test_margin_at_45_degrees_or_without_a_crossing_passes(margin):
    assert wta_loop.verdict([loop_row(margin)]) == []


def test_kick_not_held_is_flagged():
    found = wta_loop.verdict([loop_row(kick_held=False, kick_end_v=0.0105)])
    assert found == ["tt centroid 1 nA: kick not held (10.5 mV at the end)"]


def test_held_kick_passes():
    assert wta_loop.verdict([loop_row(kick_held=True, kick_end_v=0.002)]) == []


def test_verdict_lists_every_problem():
    rows = [loop_row(30.0, kick_held=False, kick_end_v=0.05), loop_row(70.0),
            loop_row(10.0, corner="ss_cold", mode="maximum", current=36e-9)]
    found = wta_loop.verdict(rows)
    assert len(found) == 3
    assert found[2] == "ss_cold maximum 36 nA: 10.0 degrees"


# table

def table_row(**changes):
    row = {"corner": "tt", "mode": "centroid", "current": 1e-9, "phase_margin_deg": 52.34, "unity_hz": 123456.0,
           "dc_gain": 191.9, "sink_v": 0.29188, "winner_a_v": 0.99313, "loser_a_v": 0.00284, "winner_d_v": 1.25876,
           "supply_a": 3.80243e-6, "ms_gm": 2.668e-8, "ms_id": 1.004e-9, "ms_cdg": -5.742e-14, "ms_cgg": 2.72e-13,
           "mf_gm": 2.93e-5, "mf_gmbs": 5.749e-6, "mf_cgg": 4.625e-15}
    row.update(changes)
    return row


def test_csv_row_writes_the_operating_point():
    fields = wta_loop.csv_row(table_row()).split(",")
    assert fields[:14] == ["tt", "centroid", "1.0e-09", "52.3", "1.235e+05", "191.9", "", "", "",
                           "0.2919", "0.9931", "0.0028", "1.2588", "3.802"]


def test_csv_row_leaves_a_loop_without_a_crossing_blank():
    fields = wta_loop.csv_row(table_row(phase_margin_deg=None, unity_hz=None)).split(",")
    assert fields[3:5] == ["", ""]


def test_csv_row_writes_the_kick():
    fields = wta_loop.csv_row(table_row(kick_held=False, kick_end_v=0.0105, kick_peak_v=0.0421)).split(",")
    assert fields[6:9] == ["no", "10.500", "42.100"]
    fields = wta_loop.csv_row(table_row(kick_held=True, kick_end_v=0.0004, kick_peak_v=0.0121)).split(",")
    assert fields[6:9] == ["yes", "0.400", "12.100"]


def test_csv_row_puts_every_figure_under_its_column(tmp_path):
    path = tmp_path / "loop.csv"
    wta_loop.write_csv([table_row(ca_cgg=1.2e-13)], path, DRAWN)
    rows = list(csv.reader(path.read_text().splitlines()[1:]))
    assert [len(row) for row in rows] == [len(wta_loop.COLUMNS)] * 2
    found = dict(zip(rows[0], rows[1]))
    assert (found["ms_gm"], found["ms_id"], found["ca_cgg"]) == ("2.668e-08", "1.004e-09", "1.2e-13")


def test_write_csv_starts_with_the_banner_and_the_columns(tmp_path):
    path = tmp_path / "loop.csv"
    candidate = Candidate("s24", ms=(24.0, 2.0), cap=("nfet_01v8", 3.5, 3.5))
    wta_loop.write_csv([table_row(), table_row(corner="ff_hot")], path, candidate)
    lines = path.read_text().splitlines()
    assert lines[0] == f"{wta_loop.BANNER} for s24: M_S 24/2, nfet_01v8 3.5/3.5 on a"
    assert lines[1] == ",".join(wta_loop.COLUMNS)
    assert [line.split(",")[0] for line in lines[2:]] == ["tt", "ff_hot"]


def test_csv_row_of_a_row_without_its_operating_point_raises():
    row = table_row()
    del row["sink_v"]
    with pytest.raises(KeyError):
        wta_loop.csv_row(row)


# candidates

def test_labels():
    assert DRAWN.label() == ("M_S 24/2 in 2 fingers, nfet_01v8 3.5/3.5 on a, clamp 0.42/8 from a 4/0.5 pfet follower "
                             "of the group net in every element")
    assert Candidate("x", clamp=(0.42, 4.0), clamp_v=1.1, gain=2).label() == \
        "M_S 12/8, clamp 0.42/4 at 1.1 V, mirror gain 2"


def test_candidate_is_found_by_name():
    assert wta_loop.candidate_named("s24c90kp").clamp_scope == "pixel"
    with pytest.raises(SystemExit):
        wta_loop.candidate_named("s24c90")


def test_device_figures_follow_the_capacitor():
    assert "xca_cgg" in wta_loop.device_names(Bench(Candidate("c", cap=("nfet_01v8", 4.0, 4.0)), "centroid", {}))
    assert "xca_cgg" not in wta_loop.device_names(Bench(Candidate("m", cap=("cap_mim_m3_1", 9.0, 9.0)), "centroid", {}))
    assert wta_loop.device_path("xms0", "nfet_01v8") == "@m.xe10.xms0.msky130_fd_pr__nfet_01v8"


def test_drawn_element_reads_both_fingers_and_the_capacitor():
    names = wta_loop.device_names(Bench(DRAWN, "centroid", {}))
    assert [name for name in names if name.endswith("_gm")] == ["xms0_gm", "xms1_gm", "xmf_gm"]
    assert "xca_cgg" in names
    lines = wta_loop.device_lines(Bench(DRAWN, "centroid", {}))
    assert 'echo "xms1_cdg = $&@m.xe10.xms1.msky130_fd_pr__nfet_01v8[cdg]"' in lines
    assert not [name for name in wta_loop.device_names(Bench(Candidate("one"), "centroid", {})) if "xms1" in name]


def instance_values(candidate, first, second):
    values = {}
    for role, instance, _ in wta_loop.device_instances(candidate):
        for index, name in enumerate(wta_loop.DEVICE_FIGURES[role]):
            values[f"{instance}_{name}"] = (second if instance == "xms1" else first) * (index + 1)
    return values


@pytest.mark.parametrize("first, second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_device_figures_sum_the_fingers_of_m_s(first, second):
    found = wta_loop.device_figures(instance_values(DRAWN, first, second), DRAWN)
    assert set(found) == {f"{role}_{name}" for role in ("ms", "mf", "ca") for name in wta_loop.DEVICE_FIGURES[role]}
    assert found["ms_gm"] == pytest.approx(4e-9)
    assert found["ms_cdd"] == pytest.approx(6 * 4e-9)
    assert found["mf_gm"] == first and found["ca_cgg"] == first


def test_device_figures_of_a_candidate_are_its_single_m_s():
    found = wta_loop.device_figures(instance_values(Candidate("one"), 2e-9, 5e-9), Candidate("one"))
    assert found["ms_gm"] == 2e-9 and "ca_cgg" not in found


def test_device_figures_need_every_finger():
    values = instance_values(DRAWN, 1e-9, 3e-9)
    del values["xms1_cgg"]
    with pytest.raises(KeyError):
        wta_loop.device_figures(values, DRAWN)


# drawn element at tt

@pytest.fixture(scope="module")
def drawn_loop(tmp_path_factory):
    for name in ("wta_element", "input_mirror", "group_sink", "merge_switch"):
        path = EXTRACTED_FOLDER / f"{name}.spice"
        assert path.is_file(), f"{path} is missing (make extracted writes it)"
    bench = Bench(DRAWN, "centroid", wta_loop.inputs(1e-9))
    return wta_loop.loop_point(bench, corners()["tt"], tmp_path_factory.mktemp("wta_loop"))


def test_drawn_element_holds_at_1_na(drawn_loop):
    assert drawn_loop["unity_hz"] is not None
    assert drawn_loop["phase_margin_deg"] >= wta_loop.PHASE_MARGIN_MIN_DEG
    assert drawn_loop["dc_gain"] > 1
    assert wta_loop.verdict([dict(corner="tt", mode="centroid", current=1e-9, **drawn_loop)]) == []


def test_winner_m_s_carries_the_mirrored_input(drawn_loop):
    # the two fingers of M_S sink all that the unit mirror delivers into a, because M_F's gate draws no current and
    # the winner's clamp is off
    assert drawn_loop["ms_id"] == pytest.approx(1e-9, rel=0.03)
    # the clamp holds the losers' a above the group net and below the winner's
    assert drawn_loop["winner_a_v"] > drawn_loop["loser_a_v"] > drawn_loop["sink_v"]


def test_opening_the_loop_keeps_the_operating_point(drawn_loop, tmp_path):
    bench = Bench(DRAWN, "centroid", wta_loop.inputs(1e-9))
    corner = corners()["tt"]
    deck = "\n".join(wta_loop.netlist(bench, corner) + [".control", "op", "print all", ".endc", ".end"]) + "\n"
    closed = wta_loop.operating_point(wta_loop.run_stepped(tmp_path, "op.sp", deck), bench, corner["vdd"])
    for name in ("sink_v", "winner_a_v", "winner_d_v", "loser_a_v"):
        assert closed[name] == pytest.approx(drawn_loop[name], abs=1e-3), name
