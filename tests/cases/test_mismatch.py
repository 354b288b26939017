import math

import numpy as np
import pytest

from analysis import mismatch
from analysis.mismatch import MismatchError


def printed(levels, values):
    lines = ["Circuit: * mismatch pairs", "Doing analysis at TEMP = 27.000000"]
    for level in levels:
        lines.append(f"begin {level:g}")
        lines.append(f"v(set) = {level:.12e}")
        for node, volts in values.items():
            lines.append(f"v({node}) = {volts:.12e}")
        lines.append(f"end {level:g}")
    return "\n".join(lines) + "\n"


NODES = ["set", "g0a", "g0b"]
VALUES = {"g0a": 0.3548022152568, "g0b": 0.3667771347730}


# fit

def test_fit_recovers_exact_coefficient():
    areas = [1.0, 4.0, 25.0, 100.0]
    sigmas = [5.0 / math.sqrt(area) for area in areas]
    value, error, chi_square = mismatch.fit_pelgrom(areas, sigmas, 40)
    assert value == pytest.approx(5.0)
    assert error == pytest.approx(5.0 / math.sqrt(2 * 4 * 39))
    assert chi_square == pytest.approx(0.0, abs=1e-20)


def test_fit_of_scattered_points_stays_within_error():
    generator = np.random.default_rng(7)
    areas = np.array([1.0, 4.0, 25.0, 100.0, 72.0])
    sigmas = 8.0 / np.sqrt(areas) * (1 + generator.normal(0, 1 / math.sqrt(78), areas.size))
    value, error, _ = mismatch.fit_pelgrom(areas, sigmas, 40)
    assert abs(value - 8.0) < 4 * error


@pytest.mark.parametrize("sigmas", [[1.0, float("nan")], [1.0, 0.0], [1.0]])
def test_fit_refuses_bad_input(sigmas):
    with pytest.raises(MismatchError):
        mismatch.fit_pelgrom([1.0, 4.0][:len(sigmas)], sigmas, 40)


# ngspice output

def test_parser_reads_every_level():
    table = mismatch.parse_output(printed(mismatch.LEVELS, VALUES), NODES)
    assert table[1.0]["g0a"] == VALUES["g0a"]
    assert set(table) == set(mismatch.LEVELS)


def test_parser_rejects_missing_output():
    with pytest.raises(MismatchError):
        mismatch.parse_output("", NODES)


def test_parser_rejects_missing_level():
    with pytest.raises(MismatchError):
        mismatch.parse_output(printed(mismatch.LEVELS[:-1], VALUES), NODES)


def test_parser_rejects_missing_node():
    with pytest.raises(MismatchError):
        mismatch.parse_output(printed(mismatch.LEVELS, {"g0a": 0.35}), NODES)


@pytest.mark.parametrize("garbled", [
    ("v(g0b) = 3.667771347730e-01", "v(g0b) = 3.66777#e-01"),
    ("v(g0b) = 3.667771347730e-01", "v(g0b) = nan"),
    ("v(g0b) = 3.667771347730e-01", "Error: singular matrix"),
    ("end 1.01", "end 1.02"),
])
def test_parser_rejects_garbled_output(garbled):
    text = printed(mismatch.LEVELS, VALUES)
    assert garbled[0] in text
    with pytest.raises(MismatchError):
        mismatch.parse_output(text.replace(garbled[0], garbled[1], 1), NODES)


def test_parser_rejects_truncated_output():
    text = printed(mismatch.LEVELS, VALUES)
    with pytest.raises(MismatchError):
        mismatch.parse_output(text[:text.rindex("end ")], NODES)


# kit parameters

LIBRARY = """* test library
.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
"""

GLOBAL = """.param
+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
"""

FET = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = 0
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends
"""


def make_kit(root, global_text=GLOBAL, fet_text=FET):
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(LIBRARY)
    (combined / "continuous" / "models_global.spice").write_text(global_text)
    (combined / "continuous" / "models_fet.spice").write_text(fet_text)
    return mismatch.KitModel(root)


def test_kit_sigma_includes_geometry_factor(tmp_path):
    kit = make_kit(tmp_path)
    factor = (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 4 + 0.999)
    assert kit.constant("nfet_01v8") == pytest.approx(3.356e-3)
    assert kit.pair_sigma("nfet_01v8", 2, 2) == pytest.approx(math.sqrt(2) * 3.356e-3 * factor / 2)


def test_kit_reader_rejects_missing_constant(tmp_path):
    text = GLOBAL.replace("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n", "")
    kit = make_kit(tmp_path, global_text=text)
    with pytest.raises(MismatchError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        kit.constant("nfet_01v8")
    with pytest.raises(MismatchError):
        kit.pair_sigma("nfet_01v8", 2, 2)


def test_kit_reader_rejects_missing_device(tmp_path):
    kit = make_kit(tmp_path)
    with pytest.raises(MismatchError):
        kit.pair_sigma("pfet_01v8", 2, 2)


def test_kit_reader_rejects_missing_section(tmp_path):
    make_kit(tmp_path)
    with pytest.raises(MismatchError):
        mismatch.KitModel(tmp_path, corner="ff_mm")


def test_kit_reader_rejects_switched_off_mismatch(tmp_path):
    kit = make_kit(tmp_path)
    kit.params.expressions["mc_mm_switch"] = "0"
    with pytest.raises(MismatchError):
        kit.pair_sigma("nfet_01v8", 2, 2)
