import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import noise  # noqa: E402
from analysis.mirror import SimulationError  # noqa: E402

DEVICE_OUTPUT = """Circuit: * one mirror stack at tt
spot_hz = 1.0000000000e+03
device_a = 1.1311263289e-14
device_white_a = 1.1194579053e-14
gate_low_v = 9.0668696343e-01
gate_high_v = 9.0530504380e-01
gate_low_v_weak0 = 1.2892664639e+00
gate_high_v_weak0 = 1.2884990956e+00
gate_low_v_weak1 = 1.2627498769e+00
gate_high_v_weak1 = 1.2619830870e+00
gate_low_v_weak2 = 1.2358633561e+00
gate_high_v_weak2 = 1.2350753053e+00
gate_low_v_weak3 = 1.1986362648e+00
gate_high_v_weak3 = 1.1977932888e+00
"""

MIRROR_OUTPUT = """Circuit: * input mirror noise at tt
spot_hz = 1.0000000000e+03
mirror_a = 1.6011930615e-14
mirror_gain = 1.0020500673e+00
"""


# ngspice output

def test_device_figures_from_printed_output():
    values = noise.device_figures(DEVICE_OUTPUT, 27)
    assert values["device_fa"] == pytest.approx(11.311263)
    assert values["alpha"] == pytest.approx((11.194579e-15 / noise.shot_noise(1e-9)) ** 2)
    assert values["gm_id"] == pytest.approx(math.log(1.01 / 0.99) / (0.90668696343 - 0.90530504380))
    # the weak-inversion reference is the peak over the low currents, here at 1 pA
    assert values["weak_gm_id"] == pytest.approx(math.log(1.01 / 0.99) / (1.2627498769 - 1.2619830870))


def test_mirror_figures_from_printed_output():
    values = noise.mirror_figures(MIRROR_OUTPUT)
    assert values["mirror_fa"] == pytest.approx(16.011931)
    assert values["mirror_gain"] == pytest.approx(1.00205)


@pytest.mark.parametrize("name", ["spot_hz", "device_white_a", "gate_high_v_weak2"])
def test_missing_device_figure_raises(name):
    text = "\n".join(line for line in DEVICE_OUTPUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SimulationError, match=name):
        noise.device_figures(text, 27)


@pytest.mark.parametrize("printed", ["mirror_a = ", "mirror_a = v(sense)", "mirror_a = nan",
                                     "mirror_a = 0.000000e+00,1.2e-15", "mirror_a = 1e-14 2e-14"])
def test_garbled_mirror_figure_raises(printed):
    text = MIRROR_OUTPUT.replace("mirror_a = 1.6011930615e-14", printed)
    with pytest.raises(SimulationError):
        noise.mirror_figures(text)


@pytest.mark.parametrize("printed", ["mirror_a = 0.0000000000e+00", "mirror_a = -1.6e-14"])
def test_zero_or_negative_noise_raises(printed):
    with pytest.raises(SimulationError, match="zero or negative"):
        noise.mirror_figures(MIRROR_OUTPUT.replace("mirror_a = 1.6011930615e-14", printed))


def test_sweep_without_the_spot_frequency_raises():
    with pytest.raises(SimulationError, match="no point at 1000 Hz"):
        noise.mirror_figures(MIRROR_OUTPUT.replace("1.0000000000e+03", "9.7000000000e+02"))


def test_empty_output_raises():
    with pytest.raises(SimulationError):
        noise.device_figures("", 27)


def test_gate_that_rises_with_current_raises():
    with pytest.raises(SimulationError, match="does not fall"):
        noise.gm_id(0.905, 0.906)


# hand value

def test_hand_value_in_weak_inversion_is_one_over_n():
    n = 1.4
    ratio = 1 / (n * noise.thermal_voltage(27))
    alpha, gamma, inversion = noise.hand_alpha(ratio, ratio, 27)
    assert inversion == 0
    assert gamma == 0.5
    assert alpha == pytest.approx(1 / n)


def test_gamma_tends_to_two_thirds_in_strong_inversion():
    _, gamma, inversion = noise.hand_alpha(1.0, 1000.0, 27)
    assert inversion == pytest.approx(999)
    assert gamma == pytest.approx(2 / 3, abs=1e-3)


def test_shot_noise_reference():
    assert 1e15 * math.sqrt(2) * noise.shot_noise(1e-9) == pytest.approx(25.3, abs=0.05)


# decks

def test_device_deck_is_one_diode_connected_stack():
    deck = noise.device_deck({"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8})
    devices = [line.split() for line in deck.splitlines() if line.startswith("XM")]
    assert len(devices) == noise.STACK
    assert all(device[2] == "d" and device[4] == "VDD" and device[5] == "sky130_fd_pr__pfet_01v8"
               and "w=0.42" in device and "l=10" in device for device in devices)
    assert devices[0][3] == "VDD" and devices[-1][1] == "d"
    assert "ifeed d 0 dc 1e-09 ac 1" in deck
    assert deck.index("noise v(d) ifeed") < deck.index("op\n")


def test_main_prints_every_figure_and_fails_on_a_miss(monkeypatch, capsys):
    values = {name: 1.0 for name, _ in noise.FORMATS}
    monkeypatch.setattr(noise, "run", lambda *args: values)
    noise.main([])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [name for name, _ in noise.FORMATS]
    values["hand_ratio"] = 1.31
    with pytest.raises(SystemExit, match="hand_ratio"):
        noise.main([])


# ngspice at tt

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return noise.run("tt", folder=tmp_path_factory.mktemp("noise"))


def test_one_stack_against_the_hand_value(tt):
    # S_id = 4 k T gamma gm with the measured gm/ID and gamma from the inversion level
    assert tt["hand_ratio"] == pytest.approx(1, abs=noise.TOLERANCE)


def test_mirror_against_two_stacks(tt):
    assert tt["prediction_ratio"] == pytest.approx(1, abs=noise.TOLERANCE)


def test_spot_frequency_is_white(tt):
    # flicker adds under 5 % at 1 kHz, so the 1 kHz figure and the white floor are interchangeable
    assert tt["device_fa"] == pytest.approx(tt["device_white_fa"], rel=0.05)
    assert tt["mirror_gain"] == pytest.approx(1, abs=0.02)


def test_mirror_beside_the_shot_noise_value(tt):
    assert tt["shot_fa"] == pytest.approx(25.3, abs=0.05)
    assert tt["shot_ratio"] == pytest.approx(tt["mirror_fa"] / tt["shot_fa"])
    # the kit's pfet noise lies below 2qI, so the mirror reads below sqrt(4qI)
    assert tt["alpha"] < 1
    assert tt["mirror_fa"] < tt["shot_fa"]
