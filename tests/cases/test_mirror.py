import cmath
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import hand, mirror, mirror_study  # noqa: E402
from analysis.mirror import Candidate, SimulationError  # noqa: E402
from analysis.kit import corners  # noqa: E402

LVT_WIDE = ("nfet_01v8_lvt", 4.0, 0.5)


def sweep(per_decade=20, decades=9):
    # the same grid as the deck's ac dec 20 1 1e9
    return [10 ** (index / per_decade) for index in range(decades * per_decade + 1)]


def pole_loop(gain, *poles):
    frequencies = sweep()
    gains = []
    for frequency in frequencies:
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        gains.append(value)
    return frequencies, gains


def two_pole_by_hand(gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def damping(overshoot_pct):
    logarithm = math.log(overshoot_pct / 100)
    return -logarithm / math.hypot(math.pi, logarithm)


def crossover_factor(zeta):
    # unity crossing of a two-pole loop over its closed-loop natural frequency
    return math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)


# phase margin

@pytest.mark.parametrize("gain, first, second", [(1500, 30, 2e5), (300, 1e3, 1e5), (1000, 10, 3e4)])
def test_two_pole_margin_by_hand(gain, first, second):
    unity, margin = two_pole_by_hand(gain, first, second)
    found = mirror.phase_margin(*pole_loop(gain, first, second))
    assert found[0] == pytest.approx(unity, rel=1e-3)
    assert found[1] == pytest.approx(margin, abs=0.05)


def test_one_pole_just_above_unity_at_the_lowest_frequency():
    unity, margin = mirror.phase_margin(*pole_loop(1.01, 1e3))
    expected = 1e3 * math.sqrt(1.01 ** 2 - 1)
    assert unity == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e3)), abs=0.05)


def test_three_pole_margin_unwraps_past_180():
    gain, poles = 1e4, (10, 1e4, 1e4)

    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in poles)

    unity = optimize.brentq(lambda frequency: magnitude(frequency) - 1, 10, 1e7)
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    assert margin < -30
    found = mirror.phase_margin(*pole_loop(gain, *poles))
    assert found[0] == pytest.approx(unity, rel=1e-3)
    assert found[1] == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("gain", [1.0, 0.99, 0.2])
def test_loop_not_above_one_at_the_lowest_frequency_raises(gain):
    with pytest.raises(ValueError, match="not above 1"):
        mirror.phase_margin(*pole_loop(gain, 1e3))


def test_loop_that_never_falls_to_one_raises():
    frequencies, gains = pole_loop(100, 1e3, 1e4)
    with pytest.raises(ValueError, match="not below 1 at the highest"):
        mirror.phase_margin(frequencies[:61], gains[:61])


def test_positive_feedback_raises():
    frequencies, gains = pole_loop(100, 1e3, 1e4)
    with pytest.raises(ValueError, match="negative feedback"):
        mirror.phase_margin(frequencies, [-gain for gain in gains])


def test_garbled_sweeps_raise():
    frequencies, gains = pole_loop(100, 1e3, 1e4)
    swapped = frequencies[:]
    swapped[40], swapped[41] = swapped[41], swapped[40]
    repeated = frequencies[:]
    repeated[41] = repeated[40]
    for bad_frequencies, bad_gains in ((swapped, gains), (repeated, gains), (frequencies[::-1], gains[::-1]),
                                       (frequencies, gains[:-1]), (frequencies[:-1], gains),
                                       (frequencies[:1], gains[:1]), ([], [])):
        with pytest.raises(ValueError):
            mirror.phase_margin(bad_frequencies, bad_gains)


@pytest.mark.parametrize("value", [
    math.nan,
    math.inf,
])
def test_non_finite_loop_gain_raises(value):
    frequencies, gains = pole_loop(100, 1e3, 1e4)
    crossing = next(index for index, gain in enumerate(gains) if abs(gain) <= 1)
    gains[crossing - 1] = complex(value, 0)
    with pytest.raises(ValueError):
        mirror.phase_margin(frequencies, gains)


def test_resonant_peak_after_the_first_crossing_is_not_missed():
    # a 10 Hz pole and a sharp resonance at 10 kHz, whose closed loop rings up at 10 kHz
    frequencies, gains = pole_loop(100, 10)
    gains = [gain / (1 - (frequency / 1e4) ** 2 + 0.02j * frequency / 1e4)
             for frequency, gain in zip(frequencies, gains)]
    try:
        _, margin = mirror.phase_margin(frequencies, gains)
    except ValueError:
        return
    assert margin < 0


# tian and middlebrook loop gain

# conductance in S and capacitance in F on the follower-gate side (nf), the stage node (b) and x (n)
IDEAL = {"g2": 1e-6, "c2": 2e-12, "gb": 1e-7, "cb": 10e-12, "g1": 0.5e-6, "c1": 1e-12, "gm1": 1e-6, "gm2": 8e-6}


def ideal_loop_gain(frequency, part="t"):
    s = 2j * math.pi * frequency
    forward = IDEAL["gm1"] * IDEAL["gm2"] / (IDEAL["gb"] + s * IDEAL["cb"])
    y_input = IDEAL["g2"] + s * IDEAL["c2"]
    y_output = IDEAL["g1"] + s * IDEAL["c1"]
    return {"t": forward / (y_input + y_output),
            "tv": (forward + y_input) / y_output,
            "ti": (forward + y_output) / y_input}[part]


def ideal_deck():
    generated = mirror.loop_deck(corners()["tt"], [], [("0", "ideal", 1e-9)]).splitlines()
    instance = next(line for line in generated if line.startswith("x0 "))
    assert instance.split()[-3:] == ["n0", "nf0", "ideal_open"]
    injection = [line for line in generated if line.split()[0] in ("vi0", "ii0")]
    control = generated[generated.index(".control"):generated.index(".endc")]
    values = {name: f"{value:g}" for name, value in IDEAL.items()}
    lines = ["* ideal two-stage loop opened between n0 and nf0",
             "vcell0 vdd0 0 1.8", "rcell0 vdd0 0 1meg", "vout0 a0 0 1", "rout0 a0 0 1meg", "rpd0 pd0 0 1meg",
             f"r2 nf0 0 {1 / IDEAL['g2']:g}", f"c2 nf0 0 {values['c2']}",
             f"gstage1 0 b nf0 0 {values['gm1']}", f"rb b 0 {1 / IDEAL['gb']:g}", f"cb b 0 {values['cb']}",
             f"gstage2 n0 0 b 0 {values['gm2']}", f"r1 n0 0 {1 / IDEAL['g1']:g}", f"c1 n0 0 {values['c1']}"]
    lines += injection + control
    # each injection alone, to show that neither is exact here
    lines += ["let tv_re = real(tv)", "let tv_im = imag(tv)", "let ti_re = real(ti)", "let ti_im = imag(ti)",
              "wrdata parts_0.txt tv_re tv_im ti_re ti_im", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_ideal_loop_through_the_deck_formulas(tmp_path):
    output = mirror.run_deck(tmp_path, "ideal.sp", ideal_deck())
    found = mirror.loop_figures(output, tmp_path, "0")
    rows = mirror.read_columns(tmp_path / "loop_0.txt", 3)
    parts = mirror.read_columns(tmp_path / "parts_0.txt", 5)

    for row in rows[::40]:
        expected = ideal_loop_gain(row[0])
        simulated = complex(row[1], row[2])
        assert abs(simulated) == pytest.approx(abs(expected), rel=1e-5)
        assert math.degrees(cmath.phase(simulated / expected)) == pytest.approx(0, abs=1e-3)

    gain = IDEAL["gm1"] * IDEAL["gm2"] / IDEAL["gb"] / (IDEAL["g1"] + IDEAL["g2"])
    first = IDEAL["gb"] / (2 * math.pi * IDEAL["cb"])
    second = (IDEAL["g1"] + IDEAL["g2"]) / (2 * math.pi * (IDEAL["c1"] + IDEAL["c2"]))
    unity, margin = two_pole_by_hand(gain, first, second)
    assert found["dc_gain"] == pytest.approx(abs(ideal_loop_gain(1.0)), rel=1e-5)
    assert found["unity_hz"] == pytest.approx(unity, rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.05)

    near = min(parts, key=lambda row: abs(math.log(row[0] / unity)))
    assert complex(near[1], near[2]) == pytest.approx(ideal_loop_gain(near[0], "tv"), rel=1e-5)
    assert complex(near[3], near[4]) == pytest.approx(ideal_loop_gain(near[0], "ti"), rel=1e-5)
    for part in ("tv", "ti"):
        assert abs(ideal_loop_gain(unity, part) / ideal_loop_gain(unity) - 1) > 0.3


# step and settling waveforms

def first_order(tau, start, initial, final, points=8000, span=20):
    times = [start * index / 100 for index in range(101)]
    times += [start + span * tau * index / points for index in range(1, points + 1)]
    values = [initial if time <= start else final + (initial - final) * math.exp(-(time - start) / tau)
              for time in times]
    return times, values


def second_order(zeta, natural, start, initial, final, points=20000, span=20):
    damped = natural * math.sqrt(1 - zeta ** 2)
    times = [start * index / 100 for index in range(101)]
    times += [start + span / (zeta * natural) * index / points for index in range(1, points + 1)]
    values = []
    for time in times:
        if time <= start:
            values.append(initial)
            continue
        elapsed = time - start
        unit = 1 - math.exp(-zeta * natural * elapsed) * (
            math.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * elapsed))
        values.append(initial + (final - initial) * unit)
    return times, values


@pytest.mark.parametrize("initial, final", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_first_order_step(initial, final):
    tau = 1e-6
    times, values = first_order(tau, 5e-6, initial, final)
    peak, settle = mirror.overshoot(times, values, 5e-6)
    assert peak == 0
    assert settle == pytest.approx(tau * math.log(50), abs=20 * tau / 8000 + 1e-12)


@pytest.mark.parametrize("zeta", [0.3, 0.7])
@pytest.mark.parametrize("initial, final", [(1.0, 2.0), (2.0, 1.0)])
def test_second_order_overshoot(zeta, initial, final):
    times, values = second_order(zeta, 2 * math.pi * 1e5, 1e-6, initial, final)
    peak, _ = mirror.overshoot(times, values, 1e-6)
    assert peak == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.01)


@pytest.mark.parametrize("bumps", [(1.08, 1.03), (1.03, 1.08)])
def test_overshoot_takes_the_greatest_bump_and_the_last_excursion(bumps):
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    values = [0, 0, 0.5, bumps[0], 1.0, bumps[1], 1.0, 1.0]
    peak, settle = mirror.overshoot(times, values, 1)
    assert peak == pytest.approx(8.0)
    assert settle == 4


def test_settling_band_is_two_percent():
    values = [0, 0, 1.0, 1.0199, 1.0, 1.0]
    assert mirror.overshoot(range(6), values, 1)[1] == 0
    values[3] = 1.0201
    assert mirror.overshoot(range(6), values, 1)[1] == 2


@pytest.mark.parametrize("times, values", [
    ([2, 3, 4], [0, 1, 1]),
    ([0, 1, 2], [0, 0, 1]),
    ([0, 1, 2, 3], [1, 1, 1, 1]),
])
def test_response_without_a_step_raises(times, values):
    with pytest.raises(ValueError):
        mirror.overshoot(times, values, 1)


def test_response_still_rising_at_the_end_raises():
    times, values = first_order(1e-6, 5e-6, 0.0, 1.0, span=0.5)
    with pytest.raises(ValueError):
        mirror.overshoot(times, values, 5e-6)


@pytest.mark.parametrize("slope", [2e5, -2e5])
def test_crossing_of_a_ramp(slope):
    times = [index * 1e-7 for index in range(200)]
    values = [0.5 + slope * max(time - 2e-6, 0) for time in times]
    level = 0.5 + slope * 3.7e-6
    assert mirror.crossing(times, values, 2e-6, level) == pytest.approx(3.7e-6, rel=1e-9)


def test_crossing_before_the_start_is_ignored():
    times = list(range(10))
    values = [0, 1, 0, 0, 0, 0.5, 1, 1, 1, 1]
    assert mirror.crossing(times, values, 3, 0.9) == pytest.approx(5.8 - 3)
    assert mirror.crossing(times, values, 3, 1.5) is None


def pulse(up, down, end, tau_rise, tau_fall, low=0.1e-9, high=1e-9, residue=0.0, step=1e-8):
    times = [index * step for index in range(int(round(end / step)) + 1)]
    values = []
    for time in times:
        if time <= up:
            value = low
        elif time <= down:
            value = high - (high - low) * math.exp(-(time - up) / tau_rise)
        else:
            top = high - (high - low) * math.exp(-(down - up) / tau_rise)
            bottom = low + residue * (high - low)
            value = bottom + (top - bottom) * math.exp(-(time - down) / tau_fall)
        values.append(value)
    return times, values


def test_edges_of_first_order_steps():
    times, values = pulse(10e-6, 410e-6, 810e-6, 3e-6, 5e-6)
    rise, fall = mirror.edges(times, values, 10e-6, 410e-6)
    assert rise == pytest.approx(3e-6 * math.log(10), rel=1e-3)
    assert fall == pytest.approx(5e-6 * math.log(9), rel=1e-3)


def test_edges_of_linear_ramps():
    times = [index * 1e-7 for index in range(3001)]
    values = [min(max(time - 10e-6, 0) / 40e-6, 1) - min(max(time - 200e-6, 0) / 60e-6, 1) for time in times]
    rise, fall = mirror.edges(times, values, 10e-6, 200e-6)
    assert rise == pytest.approx(0.9 * 40e-6, rel=1e-6)
    assert fall == pytest.approx(8 / 9 * 60e-6, rel=1e-6)


def test_return_level_just_inside_and_past_five_percent():
    times, values = pulse(10e-6, 410e-6, 810e-6, 3e-6, 5e-6, residue=0.049)
    mirror.edges(times, values, 10e-6, 410e-6)
    times, values = pulse(10e-6, 410e-6, 810e-6, 3e-6, 5e-6, residue=0.051)
    with pytest.raises(ValueError, match="starting level"):
        mirror.edges(times, values, 10e-6, 410e-6)


def test_output_that_does_not_rise_raises():
    times, values = pulse(10e-6, 410e-6, 810e-6, 3e-6, 5e-6, low=1e-9, high=0.1e-9)
    with pytest.raises(ValueError, match="does not rise"):
        mirror.edges(times, values, 10e-6, 410e-6)


def test_output_that_never_falls_back_raises():
    times, values = pulse(10e-6, 410e-6, 810e-6, 3e-6, 1.0)
    with pytest.raises(ValueError, match="starting level"):
        mirror.edges(times, values, 10e-6, 410e-6)


@pytest.mark.parametrize("up, down", [(-1e-6, 410e-6), (10e-6, None), (10e-6, 900e-6)])
def test_waveform_that_misses_a_step_raises(up, down):
    times, values = pulse(10e-6, 410e-6, 810e-6, 3e-6, 5e-6)
    with pytest.raises(ValueError, match="cover"):
        mirror.edges(times, values, up, times[-1] if down is None else down)


def test_rise_that_has_not_settled_by_the_step_down_raises():
    times, values = pulse(10e-6, 410e-6, 810e-6, 200e-6, 5e-6)
    with pytest.raises(ValueError):
        mirror.edges(times, values, 10e-6, 410e-6)


# ngspice output

GOOD = """Circuit: * input mirror loop gain at tt
pd_v_0 = 0.352488
out_a_0 = 1.00087E-08
supply_a_0 = -1.90461E-07
"""
NAMES = ["pd_v_0", "out_a_0", "supply_a_0"]


def test_figures_reads_every_figure():
    assert mirror.figures(GOOD, NAMES) == {"pd_v_0": 0.352488, "out_a_0": 1.00087e-8, "supply_a_0": -1.90461e-7}


@pytest.mark.parametrize("old, new, message", [
    ("out_a_0 = 1.00087E-08\n", "", "no out_a_0"),
    ("= 0.352488", "= v(pd0)", "not a number"),
    ("= 0.352488", "= nan", "non-finite"),
    ("= -1.90461E-07", "= -inf", "non-finite"),
])
def test_figures_refuses_bad_output(old, new, message):
    with pytest.raises(SimulationError, match=message):
        mirror.figures(GOOD.replace(old, new), NAMES)


WRDATA = " frequency       t_re            t_im\n 1.0e+00  1.57e+03 -1.85e+01\n 1.12e+00  1.57e+03 -2.07e+01\n"


def test_read_columns_reads_rows(tmp_path):
    path = tmp_path / "loop_0.txt"
    path.write_text(WRDATA)
    assert mirror.read_columns(path, 3) == [[1.0, 1570.0, -18.5], [1.12, 1570.0, -20.7]]


@pytest.mark.parametrize("text, count, message", [
    (None, 3, "missing"),
    ("", 3, "empty"),
    (" frequency t_re t_im\n", 3, "fewer than two"),
    (WRDATA.splitlines(True)[0] + WRDATA.splitlines(True)[1], 3, "fewer than two"),
    (WRDATA, 2, "columns"),
    (WRDATA.replace("-2.07e+01", ""), 3, "columns"),
    (WRDATA.replace("-2.07e+01", "-2.07e+01x"), 3, "not numeric"),
    (WRDATA.replace("-2.07e+01", "nan"), 3, "not finite"),
    (WRDATA.replace("1.57e+03 -1.85", "inf -1.85"), 3, "not finite"),
])
def test_read_columns_refuses_bad_files(tmp_path, text, count, message):
    path = tmp_path / "loop_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        mirror.read_columns(path, count)


def test_read_columns_refuses_a_file_without_its_header(tmp_path):
    path = tmp_path / "loop_0.txt"
    path.write_text("".join(WRDATA.splitlines(True)[1:]) + " 1.26e+00  1.57e+03 -2.33e+01\n")
    with pytest.raises(SimulationError):
        mirror.read_columns(path, 3)


# netlists

def test_broken_loop_of_the_schematic():
    text = mirror.SCHEMATIC.read_text()
    ports, body = mirror.read_subckt(text)
    assert ports == list(mirror.PORTS)
    opened = mirror.broken_loop(text).splitlines()
    assert opened[0] == ".subckt input_mirror_open " + " ".join(mirror.PORTS) + " x xf"
    assert opened[-1] == ".ends input_mirror_open"
    follower = next(line for line in body if line.startswith("XF "))
    changed = [(old, new) for old, new in zip(body, opened[1:-1]) if old != new]
    assert len(opened) == len(body) + 2
    assert changed == [(follower, follower.replace("XF VDD x g VSS", "XF VDD xf g VSS"))]


EXTRACTED = """* input_mirror, extracted by Magic
.subckt input_mirror pd a vcasc vbn VDD VSS
X0 x vcasc pd VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 mi1 g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X2 x g mi1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X3 mo1 g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X4 a g mo1 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=10
X5 VDD x g VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58
+ as=1.16 ps=8.58 w=4 l=0.5
X6 g vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=4
X7 x VDD sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
C0 VSS x 2.1e-15
C1 VSS g 1.3e-15
C2 x g 4.2e-16
.ends input_mirror
"""


def test_broken_loop_of_an_extracted_netlist():
    opened = mirror.broken_loop(EXTRACTED).splitlines()
    assert opened[0].endswith(" VSS x xf")
    assert ("X5 VDD xf g VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5"
            in opened)
    assert "X0 x vcasc pd VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1" in opened
    assert "C2 x g 4.2e-16" in opened
    assert sum(" xf " in line for line in opened) == 1


SECOND_FOLLOWER = "X8 VDD x g VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5\n"


@pytest.mark.parametrize("old, new, message", [
    ("X5 VDD x g", "X5 VDD g x", "holds 0 nfets"),
    ("C0 VSS", SECOND_FOLLOWER + "C0 VSS", "holds 2 nfets"),
    (".ends input_mirror\n", "", "no .ends"),
    (".subckt input_mirror pd", ".subckt input_mirror_strip pd", "no subcircuit input_mirror"),
    ("VDD VSS\n", "VDD VSS x\n", "already has a port"),
    ("* input_mirror, extracted by Magic\n", "+ x\n", "continuation line"),
])
def test_broken_loop_refuses_bad_netlists(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(ValueError, match=message):
        mirror.broken_loop(EXTRACTED.replace(old, new, 1))


def test_duplicated_subcircuit_raises():
    with pytest.raises(ValueError, match="twice"):
        mirror.broken_loop(EXTRACTED + EXTRACTED)


def test_other_subcircuits_are_left_alone():
    other = EXTRACTED.replace("input_mirror", "input_mirror_strip")
    assert mirror.broken_loop(other + EXTRACTED) == mirror.broken_loop(EXTRACTED)


def test_plain_mirror_has_no_follower_to_open():
    with pytest.raises(ValueError, match="holds 0 nfets"):
        mirror.broken_loop(mirror.subckt(Candidate("plain", "plain", 10, 10)))


def chain(body, prefix, stack):
    # walk the stack from VDD to its drain through each device once
    devices = {line.split()[3]: line.split() for line in body if line.startswith(f"X{prefix}")}
    assert len(devices) == stack
    node = "VDD"
    for _ in range(stack):
        tokens = devices.pop(node)
        assert tokens[4] == "VDD"
        node = tokens[1]
    return node, tokens


def test_plain_subcircuit():
    candidate = Candidate("p10x10", "plain", 10, 10)
    ports, body = mirror.read_subckt(mirror.subckt(candidate, "mirror_p10x10"), "mirror_p10x10")
    assert ports == list(mirror.PORTS)
    assert body[0] == "XC x vcasc pd VSS sky130_fd_pr__nfet_01v8 w=1 l=1"
    assert chain(body, "MI", 1) == ("x", "XMI0 x x VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10".split())
    assert chain(body, "MO", 1)[0] == "a"
    assert len(body) == 3
    assert (candidate.area, candidate.label()) == (100, "plain 10/10")


@pytest.mark.parametrize("stack", [2, 4, 6])
def test_follower_subcircuit(stack):
    candidate = Candidate("f", "follower", 0.42, 10, stack, 60, LVT_WIDE, (0.42, 2.0))
    body = mirror.read_subckt(mirror.subckt(candidate))[1]
    for prefix, drain in (("MI", "x"), ("MO", "a")):
        end, last = chain(body, prefix, stack)
        assert end == drain
        assert last[2] == "g" and last[5:] == ["sky130_fd_pr__pfet_01v8", "w=0.42", "l=10"]
    assert "XF VDD x g VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5" in body
    assert "XB g vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2" in body
    capacitor = [line.split() for line in body if line.startswith("CX")]
    assert len(capacitor) == 1
    assert capacitor[0][1] == "x" and capacitor[0][2] in ("VDD", "VSS") and capacitor[0][3] == "60f"
    assert len(body) == 2 * stack + 4
    assert candidate.area == pytest.approx(0.42 * 10 * stack)
    assert candidate.label() == f"follower {stack} x 0.42/10, 60 fF"


def test_follower_without_capacitor():
    body = mirror.read_subckt(mirror.subckt(Candidate("f", "follower", 0.42, 10, 4, 0, LVT_WIDE)))[1]
    assert not [line for line in body if line.startswith("CX")]
    assert len(body) == 11


@pytest.mark.parametrize("form, stack, message", [
    ("cascode", 1, "unknown"), ("Follower", 1, "unknown"), ("follower", 0, "at least 1"), ("plain", -1, "at least 1"),
])
def test_subcircuit_refuses_bad_candidates(form, stack, message):
    with pytest.raises(ValueError, match=message):
        mirror.subckt(Candidate("bad", form, 0.42, 10, stack))


# study table

def test_pixel_yield_against_hand():
    margin = 0.14478
    for pair, ms in ((0.0201, 0.00987), (0.00987, 0.0201), (0.03, 0.04)):
        sigma, sample, run = mirror_study.pixel_yield(pair, ms, margin)
        assert sigma == pytest.approx(math.sqrt(pair ** 2 + ms ** 2), rel=1e-12)
        assert sample == pytest.approx(hand.sample_pass_probability(sigma, margin), rel=1e-12)
        assert run == pytest.approx(hand.run_pass_probability(sample), rel=1e-12)
    assert mirror_study.pixel_yield(0.03, 0.04, margin)[0] == pytest.approx(0.05, rel=1e-12)
    wide, narrow = mirror_study.pixel_yield(0.03, 0.01, margin), mirror_study.pixel_yield(0.01, 0.02, margin)
    assert wide[1] < narrow[1] and wide[2] < narrow[2]


@pytest.mark.parametrize("pair, ms", [(0.0, 0.0), (math.nan, 0.01)])
def test_pixel_yield_refuses_bad_sigma(pair, ms):
    with pytest.raises(ValueError):
        mirror_study.pixel_yield(pair, ms, 0.14)


@pytest.mark.parametrize("value, text", [
    (None, ""), (math.inf, "unsettled"), (3.14159, "3.142"), (12345.6, "1.235e+04"), (-0.0004567, "-0.0004567"),
    (7, "7"), ("f6s042x10c80", "f6s042x10c80"),
])
def test_format_value(value, text):
    assert mirror_study.format_value(value) == text


def test_format_value_refuses_nan():
    with pytest.raises(ValueError):
        mirror_study.format_value(math.nan)


def bench(rise, fall, gm_id, cascode, vsd, drop, supply=24e-9):
    return {"rise_s": rise, "fall_s": fall, "gm_id": gm_id, "cascode_vds_v": cascode, "m1_vsd_v": vsd,
            "supply_a": supply, "winner_drop": drop}


def test_study_takes_the_worst_of_each_figure(monkeypatch, tmp_path):
    plain = Candidate("pc", "plain", 10, 10)
    early = Candidate("fa", "follower", 0.42, 10, 4, 60, LVT_WIDE)
    late = Candidate("fb", "follower", 1, 20, 2, 80, LVT_WIDE)
    # in every column the two followers have their worst at different corners
    benches = {
        "tt": [bench(80e-6, 95e-6, 17.0, 0.40, 0.70, 0.01),
               bench(20e-6, 30e-6, 9.6, 0.30, 0.70, 0.01, 0.19e-6), bench(12e-6, 41e-6, 12.0, 0.50, 0.62, 0.04)],
        "ss_cold": [bench(90e-6, 99e-6, 25.0, 0.45, 0.72, 0.02),
                    bench(35e-6, 20e-6, 30.0, 0.40, 0.60, 0.03), bench(14e-6, 31e-6, 14.0, 0.40, 0.65, 0.02)],
        "ff_hot": [bench(math.inf, math.inf, 15.0, 0.50, 0.75, 0.03),
                   bench(15e-6, 40e-6, 8.0, 0.50, 0.80, 0.02), bench(18e-6, 21e-6, 10.0, 0.35, 0.70, 0.03)],
    }
    loops = {"tt": [{"phase_margin_deg": 47.0}, {"phase_margin_deg": 70.0}],
             "ss_cold": [{"phase_margin_deg": 60.0}, {"phase_margin_deg": 60.0}],
             "ff_hot": [{"phase_margin_deg": 70.0}, {"phase_margin_deg": 44.0}]}
    draws = {1: [1.0, 1.0, 1.0], 2: [1.02, 1.05, 1.001], 3: [0.98, 0.95, 0.999], 4: [1.0, 1.0, 1.0]}
    table = corners()
    monkeypatch.setattr(mirror_study, "BUILD", tmp_path / "study")
    monkeypatch.setattr(mirror_study, "SEEDS", tuple(draws))
    monkeypatch.setattr(mirror_study, "corners", lambda: {name: table[name] for name in benches})
    monkeypatch.setattr(mirror_study, "corner_run", lambda corner, candidates, folder: benches[corner["name"]])
    monkeypatch.setattr(mirror_study, "loop_run", lambda corner, candidates, folder: loops[corner["name"]])
    monkeypatch.setattr(mirror_study, "ratios", lambda seed, candidates: draws[seed])
    rows, context = mirror_study.study((plain, early, late), jobs=2)

    pelgrom = hand.read_pelgrom()
    avt_n, gm_id_n = hand.ms_coefficients(pelgrom)
    sigma_ms = hand.sigma_ms(avt_n, gm_id_n, hand.read_ms_size().area)
    margin = hand.matching_margin(gm_id_n)
    assert context == pytest.approx({"sigma_ms_pct": 100 * sigma_ms, "margin_pct": 100 * margin})

    plain_row, early_row, late_row = rows
    for index, (row, candidate) in enumerate(zip(rows, (plain, early, late))):
        gm_id = benches["tt"][index]["gm_id"]
        sigma_hand = gm_id * pelgrom["pfet_01v8"]["avt_mv_um"] * 1e-3 / math.sqrt(candidate.area)
        samples = [draws[seed][index] for seed in draws]
        sigma_mc = statistics.stdev(samples) / statistics.fmean(samples)
        worse = max(sigma_hand, sigma_mc)
        _, sample, run = mirror_study.pixel_yield(worse, sigma_ms, margin)
        assert row["gm_id"] == gm_id
        assert row["sigma_pair_hand_pct"] == pytest.approx(100 * sigma_hand)
        assert row["sigma_pair_mc_pct"] == pytest.approx(100 * sigma_mc)
        assert row["sigma_pixel_pct"] == pytest.approx(100 * math.hypot(worse, sigma_ms))
        assert (row["sample_pass"], row["run_pass"]) == pytest.approx((sample, run))
    assert early_row["sigma_pair_mc_pct"] > early_row["sigma_pair_hand_pct"]
    assert late_row["sigma_pair_mc_pct"] < late_row["sigma_pair_hand_pct"]

    assert (early_row["rise_us"], early_row["fall_us"]) == pytest.approx((35, 40))
    assert (late_row["rise_us"], late_row["fall_us"]) == pytest.approx((18, 41))
    assert (early_row["rise_tt_us"], late_row["fall_tt_us"]) == pytest.approx((20, 41))
    assert (early_row["cascode_vds_min_v"], late_row["cascode_vds_min_v"]) == (0.30, 0.35)
    assert (early_row["m1_vsd_min_v"], late_row["m1_vsd_min_v"]) == (0.60, 0.62)
    assert (early_row["winner_drop_pct"], late_row["winner_drop_pct"]) == pytest.approx((3, 4))
    assert early_row["supply_ua"] == pytest.approx(0.19)
    assert (early_row["phase_margin_deg"], late_row["phase_margin_deg"]) == (47.0, 44.0)
    assert plain_row["phase_margin_deg"] is None
    assert plain_row["rise_us"] == math.inf and plain_row["rise_tt_us"] == pytest.approx(80)

    path = tmp_path / "mirror_sizing.csv"
    mirror_study.write_csv(rows, context, path)
    lines = path.read_text().splitlines()
    assert lines[1] == ",".join(mirror_study.COLUMNS)
    fields = dict(zip(mirror_study.COLUMNS, lines[2].split(",")))
    assert (fields["rise_us"], fields["rise_tt_us"], fields["phase_margin_deg"]) == ("unsettled", "80", "")


def test_sink_deck_gives_every_sink_its_own_diode():
    sinks = (((0.42, 3.0), (2.0, 1.0)), ((1.26, 4.0), (8.0, 4.0)))
    deck = mirror_study.sink_deck(corners()["tt"], sinks, (1e-9, 10e-9)).splitlines()
    diodes = [line.split()[-2:] for line in deck if line.startswith("xdiode")]
    assert diodes == [["w=2", "l=1"]] * 2 + [["w=8", "l=4"]] * 2
    drawn = [line.split()[-2:] for line in deck if line.startswith("XB ")]
    assert drawn == [["w=0.42", "l=3"], ["w=1.26", "l=4"]]
    assert sum(line.startswith("echo") for line in deck) == 8


def test_sink_study_reads_the_bias_at_10na_and_the_extremes(monkeypatch, tmp_path):
    sinks = (((0.42, 3.0), (2.0, 1.0)), ((1.26, 4.0), (8.0, 4.0)))
    runs = {"tt": [[171e-9, 170e-9, 158e-9], [182e-9, 177e-9, 170e-9]],
            "ss_cold": [[157e-9, 148e-9, 134e-9], [158e-9, 154e-9, 147e-9]]}
    table = corners()
    monkeypatch.setattr(mirror_study, "BUILD", tmp_path)
    monkeypatch.setattr(mirror_study, "corners", lambda: {name: table[name] for name in runs})
    monkeypatch.setattr(mirror_study, "sink_run", lambda corner, folder, *rest: runs[corner["name"]])
    rows = mirror_study.sink_study(sinks, jobs=2)
    assert rows[1] == pytest.approx({"sink": "1.26/4", "diode": "8/4", "tt": 177, "ss_cold": 154,
                                     "least": 147, "largest": 182})
    lines = mirror_study.sink_lines(rows)
    assert lines[0] == "sink,diode,tt_na,ss_cold_na,least_na,largest_na"
    assert lines[1] == "0.42/3,2/1,170.0,148.0,134.0,171.0"


def loop_row(margin):
    return {"corner": "tt", "current": 10e-9, "phase_margin_deg": margin, "unity_hz": 1.28e5, "dc_gain": 1577.0,
            "overshoot_pct": 4.7, "settle_s": 4.3e-6, "x_v": 1.208, "pd_v": 0.352, "supply_a": 1.9e-7}


@pytest.mark.parametrize("margins", [(60.0, 44.9), (44.9, 60.0)])
def test_main_fails_just_below_the_margin_limit(monkeypatch, capsys, margins):
    monkeypatch.setattr(mirror, "loop_table", lambda *arguments, **options: [loop_row(m) for m in margins])
    with pytest.raises(SystemExit, match="44.9 degrees"):
        mirror.main(["--corners", "tt"])
    assert "phase_margin_min_deg = 44.9" in capsys.readouterr().out


@pytest.mark.parametrize("margins", [(60.0, 45.1), (45.1, 60.0)])
def test_main_passes_just_above_the_margin_limit(monkeypatch, capsys, tmp_path, margins):
    monkeypatch.setattr(mirror, "loop_table", lambda *arguments, **options: [loop_row(m) for m in margins])
    mirror.main(["--corners", "tt", "--csv", str(tmp_path / "loop.csv")])
    assert "phase_margin_min_deg = 45.1" in capsys.readouterr().out
    lines = (tmp_path / "loop.csv").read_text().splitlines()
    assert lines[0] == mirror.BANNER + " from cells/input_mirror.spice"
    assert len(lines) == 4


def test_main_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        mirror.main(["--netlist", str(tmp_path / "input_mirror.spice")])


# input mirror at tt

CLOSED = """.control
op
echo "x_v = $&v(x0.x)"
echo "pd_v = $&v(pd0)"
echo "out_a = $&i(vout0)"
echo "supply_a = $&i(vcell0)"
.endc
.end
"""


def closed_point(corner, text, current, folder):
    lines = mirror.header(corner, "input mirror closed loop") + [text.strip()]
    lines += mirror.instance("0", "input_mirror", corner["vdd"], current)
    output = mirror.run_deck(folder, "closed.sp", "\n".join(lines) + "\n" + CLOSED)
    return mirror.figures(output, ["x_v", "pd_v", "out_a", "supply_a"])


def peak_time(folder, current):
    rows = mirror.read_columns(folder / "step_0.txt", 2)
    start = mirror.step_window(current) / 4
    return max((row for row in rows if row[0] > start), key=lambda row: row[1])[0] - start


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("input_mirror")
    corner = corners()["tt"]
    text = mirror.SCHEMATIC.read_text()
    currents = (10e-9, 100e-9)
    with ThreadPoolExecutor(max_workers=5) as pool:
        loops = pool.submit(mirror.loop_corner, corner, text, currents, folder / "loop")
        steps = [pool.submit(mirror.step_point, corner, text, current, folder / f"step_{index}")
                 for index, current in enumerate(currents)]
        closed = pool.submit(closed_point, corner, text, currents[0], folder / "closed")
        plain = pool.submit(mirror_study.corner_run, corner, [Candidate("p10x10", "plain", 10, 10)],
                            folder / "plain")
        return {"loops": loops.result(), "steps": [step.result() for step in steps],
                "peaks": [peak_time(folder / f"step_{index}", current) for index, current in enumerate(currents)],
                "closed": closed.result(), "plain": plain.result()[0]}


@pytest.mark.parametrize("index", [0, 1])
def test_margin_agrees_with_the_step_overshoot(cell, index):
    # a two-pole loop with margin PM gives a closed-loop damping zeta, which sets the overshoot and the peak time
    loop, step, peak = cell["loops"][index], cell["steps"][index], cell["peaks"][index]
    zeta = damping(step["overshoot_pct"])
    implied = math.degrees(math.atan(2 * zeta / crossover_factor(zeta)))
    assert loop["phase_margin_deg"] == pytest.approx(implied, abs=5)
    natural = math.pi / (peak * math.sqrt(1 - zeta ** 2))
    assert loop["unity_hz"] == pytest.approx(natural * crossover_factor(zeta) / (2 * math.pi), rel=0.25)
    envelope = math.log(1 / (0.02 * math.sqrt(1 - zeta ** 2))) / (zeta * natural)
    assert 0.6 * envelope < step["settle_s"] < 1.1 * envelope


def test_operating_point_of_the_opened_loop(cell):
    low, high = cell["loops"]
    closed = cell["closed"]
    # vi holds x and the follower gate together at dc, so opening the loop leaves the point where it was
    assert low["x_v"] == pytest.approx(closed["x_v"], abs=1e-4)
    assert low["pd_v"] == pytest.approx(closed["pd_v"], abs=1e-4)
    assert low["out_a"] == pytest.approx(closed["out_a"], rel=1e-4)
    assert low["supply_a"] == pytest.approx(-closed["supply_a"], rel=1e-4)
    # the replica cascode holds pd at PD_V at 10 nA and the mirror is 1:1
    assert low["pd_v"] == pytest.approx(mirror.PD_V, abs=0.01)
    assert low["out_a"] == pytest.approx(10e-9, rel=0.02)
    assert high["out_a"] == pytest.approx(100e-9, rel=0.02)
    # the follower bias hardly moves, so the supply grows by the input and output currents
    grown = (100e-9 + high["out_a"]) - (10e-9 + low["out_a"])
    assert high["supply_a"] - low["supply_a"] == pytest.approx(grown, rel=0.15)


def test_plain_mirror_gm_id_and_supply(cell):
    result = cell["plain"]
    # the mismatch study measured gm/ID on the same 10/10 pfet at 10 nA
    assert result["gm_id"] == pytest.approx(hand.read_pelgrom()["pfet_01v8"]["gm_id_10na_per_v"], rel=0.03)
    # a plain mirror draws its input and its output current and nothing else
    assert result["supply_a"] == pytest.approx(2 * mirror_study.HEADROOM_A[-1], rel=0.03)
    assert 0 < result["winner_drop"] < 0.1
    assert 0 < result["rise_s"] < result["fall_s"] < mirror.SETTLE_HOLD_S
