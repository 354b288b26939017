#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import kit, mirror
from analysis.kit import SimulationError, corners

ROOT = kit.ROOT
BUILD = ROOT / "build" / "noise"

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

CURRENT_A = 1e-9
SPOT_HZ = 1e3
SWEEP = "dec 10 10 100k"
STEP = 0.01
TOLERANCE = 0.3

# one stack of the mirror as drawn
STACK = 6
WIDTH_UM = 0.42
LENGTH_UM = 10.0
DEVICE = "sky130_fd_pr__pfet_01v8"

# the stack's gm/ID peaks near 1 pA and falls below 0.5 pA, where junction leakage and gmin take over,
# so the weak-inversion reference is the largest value over these currents
WEAK_A = (0.5e-12, 1e-12, 2e-12, 5e-12)


def spot_lines(frequency=SPOT_HZ):
    # the decade sweep reaches 1 kHz only within rounding, so the point is searched for and its frequency printed
    return ["let k = 0",
            f"while k lt length(frequency) - 1 and abs(frequency[k] / {frequency:g} - 1) gt 1e-9",
            "  let k = k + 1",
            "end",
            "let spot_hz = frequency[k]",
            "print spot_hz"]


# decks

def device_deck(corner, current=CURRENT_A):
    """One stack, diode-connected and fed from ifeed, so inoise is its own drain current noise."""
    lines = kit.header(corner, "one mirror stack") + [f"vdd VDD 0 {corner['vdd']}"]
    lines += mirror.pfet_stack("M", "d", "d", STACK, WIDTH_UM, LENGTH_UM)
    lines.append(f"ifeed d 0 dc {current:g} ac 1")

    # the noise run comes first so its spectrum is the plot noise1
    flicker = " + ".join(f"onoise.m.xm{index}.m{DEVICE}.1overf[k] ^ 2" for index in range(STACK))
    lines += [".control",
              "set numdgt=10",
              f"noise v(d) ifeed {SWEEP} 1",
              "setplot noise1"]
    lines += spot_lines()
    lines += ["let device_a = inoise_spectrum[k]",
              "let gain = onoise_spectrum[k] / inoise_spectrum[k]",
              f"let flicker_a = sqrt({flicker}) / gain",
              "let device_white_a = sqrt(device_a ^ 2 - flicker_a ^ 2)",
              "print device_a",
              "print device_white_a"]

    # gm/ID from a step of 1 % either side of each current
    points = [("", current)] + [(f"_weak{index}", weak) for index, weak in enumerate(WEAK_A)]
    for suffix, level in points:
        for side, scale in (("low", 1 - STEP), ("high", 1 + STEP)):
            lines += [f"alter ifeed dc = {scale * level:g}",
                      "op",
                      f"let gate_{side}_v{suffix} = v(d)",
                      f"print gate_{side}_v{suffix}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_deck(corner, cell_text, current=CURRENT_A):
    lines = mirror.header(corner, "input mirror noise") + [cell_text.strip()]
    lines += mirror.instance("0", "input_mirror", corner["vdd"], current)

    # a ccvs senses the output current without noise of its own
    lines += ["hsense sense 0 vout0 1",
              ".control",
              "set numdgt=10",
              "alter iph0 ac = 1",
              f"noise v(sense) iph0 {SWEEP}",
              "setplot noise1"]
    lines += spot_lines()
    lines += ["let mirror_a = inoise_spectrum[k]",
              "let mirror_gain = onoise_spectrum[k] / inoise_spectrum[k]",
              "print mirror_a",
              "print mirror_gain",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# figures

def positive(output, names, frequency=SPOT_HZ):
    values = kit.figures(output, ["spot_hz"] + names)
    if abs(values["spot_hz"] / frequency - 1) > 1e-6:
        raise SimulationError(f"the sweep holds no point at {frequency:g} Hz (nearest {values['spot_hz']:g} Hz)")
    bad = [name for name in names if values[name] <= 0]
    if bad:
        raise SimulationError(f"ngspice printed a zero or negative {', '.join(bad)}")
    return values


def gm_id(low_v, high_v, step=STEP):
    # a pfet diode: more current pulls the gate down
    if high_v >= low_v:
        raise SimulationError(f"gate does not fall with current ({low_v:.6g} V to {high_v:.6g} V)")
    return math.log((1 + step) / (1 - step)) / (low_v - high_v)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def hand_alpha(ratio, weak_ratio, temp_c):
    """alpha = S_id / 2qI = 2 gamma UT gm/ID, from S_id = 4kT gamma gm with gamma set by the inversion level."""
    if ratio <= 0 or weak_ratio <= 0:
        raise ValueError("gm/ID must be positive")
    # EKV long-channel saturation: gm n UT / ID = 1 / (1 + q), and gamma runs from 1/2 at q = 0 to 2/3
    inversion = max(weak_ratio / ratio - 1, 0.0)
    gamma = (0.5 + 2 * inversion / 3) / (1 + inversion)
    return 2 * gamma * thermal_voltage(temp_c) * ratio, gamma, inversion


def shot_noise(current):
    return math.sqrt(2 * CHARGE * current)


def device_figures(output, temp_c, current=CURRENT_A):
    names = ["device_a", "device_white_a", "gate_low_v", "gate_high_v"]
    names += [f"gate_{side}_v_weak{index}" for index in range(len(WEAK_A)) for side in ("low", "high")]
    values = positive(output, names)
    ratio = gm_id(values["gate_low_v"], values["gate_high_v"])
    weak = max(gm_id(values[f"gate_low_v_weak{index}"], values[f"gate_high_v_weak{index}"])
               for index in range(len(WEAK_A)))
    alpha = (values["device_white_a"] / shot_noise(current)) ** 2
    hand, gamma, inversion = hand_alpha(ratio, weak, temp_c)
    return {"device_fa": 1e15 * values["device_a"], "device_white_fa": 1e15 * values["device_white_a"],
            "alpha": alpha, "gm_id": ratio, "weak_gm_id": weak, "inversion": inversion, "gamma": gamma,
            "hand_alpha": hand}


def mirror_figures(output):
    values = positive(output, ["mirror_a", "mirror_gain"])
    return {"mirror_fa": 1e15 * values["mirror_a"], "mirror_gain": values["mirror_gain"]}


def device_point(corner, folder, current=CURRENT_A):
    output = kit.run_deck(folder, "device.sp", device_deck(corner, current))
    return device_figures(output, corner["temp"], current)


def mirror_point(corner, cell_text, folder, current=CURRENT_A):
    output = kit.run_deck(folder, "mirror.sp", mirror_deck(corner, cell_text, current))
    return mirror_figures(output)


def cross_check(device, measured, current=CURRENT_A):
    """Hand against kit for one stack, and the two-stack prediction against the whole mirror."""
    # two stacks in a unity mirror add their drain noise, each alpha times 2qI
    predicted = 1e15 * math.sqrt(2 * device["alpha"]) * shot_noise(current)
    shot = 1e15 * math.sqrt(2) * shot_noise(current)
    return {"hand_ratio": device["hand_alpha"] / device["alpha"],
            "predicted_fa": predicted,
            "prediction_ratio": measured["mirror_fa"] / predicted,
            "shot_fa": shot,
            "shot_ratio": measured["mirror_fa"] / shot}


def within(ratio, tolerance=TOLERANCE):
    return abs(ratio - 1) <= tolerance


def run(corner_name="tt", netlist=mirror.SCHEMATIC, folder=BUILD, current=CURRENT_A):
    corner = corners()[corner_name]
    text = Path(netlist).read_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        device = pool.submit(device_point, corner, Path(folder) / corner_name / "device", current)
        measured = pool.submit(mirror_point, corner, text, Path(folder) / corner_name / "mirror", current)
        device, measured = device.result(), measured.result()
    return {**device, **measured, **cross_check(device, measured, current)}


FORMATS = (("device_fa", ".3f"), ("device_white_fa", ".3f"), ("alpha", ".4f"), ("gm_id", ".3f"),
           ("weak_gm_id", ".3f"), ("inversion", ".3f"), ("gamma", ".4f"), ("hand_alpha", ".4f"),
           ("hand_ratio", ".3f"), ("mirror_fa", ".3f"), ("mirror_gain", ".4f"), ("predicted_fa", ".3f"),
           ("prediction_ratio", ".3f"), ("shot_fa", ".3f"), ("shot_ratio", ".3f"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise cross-check of the input mirror against one stack")
    parser.add_argument("--netlist", type=Path, default=mirror.SCHEMATIC)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        sys.exit(f"noise: {args.netlist} is missing")
    values = run(args.corner, args.netlist)
    for name, form in FORMATS:
        print(f"{name} = {values[name]:{form}}")
    misses = [name for name in ("hand_ratio", "prediction_ratio") if not within(values[name])]
    if misses:
        sys.exit(f"noise: {', '.join(misses)} outside {TOLERANCE:.0%}")


if __name__ == "__main__":
    main()
