#!/usr/bin/env python3
import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from analysis import kit
from analysis.hand import spice_lines
from analysis.kit import ROOT, SimulationError, corners, figures, run_deck

BUILD = ROOT / "build" / "mirror"
SCHEMATIC = ROOT / "cells" / "input_mirror.spice"
LOOP_CSV = ROOT / "analysis" / "mirror_loop.csv"
BANNER = "# written by analysis/mirror.py"

PORTS = ("pd", "a", "vcasc", "vbn", "VDD", "VSS")

# bench conditions shared with the noise and psrr benches
REFERENCE_A = 1.5e-6
REFERENCE_DIODE = (8.0, 4.0)
PD_V = 0.35
OUTPUT_V = 1.0
WINNER_A_V = 1.37

# the drawn photodiode's 10.7 um by 16 um junction, given its perimeter, which magic's extraction leaves out
PHOTODIODE_AREA_UM2 = 10.7 * 16.0
PHOTODIODE_PERIMETER_UM = 2 * (10.7 + 16.0)

LOOP_CURRENTS = (0.1e-9, 1e-9, 10e-9, 100e-9)
PHASE_MARGIN_MIN_DEG = 45.0
STEP_FRACTION = 0.1
MATCH_A = 10e-9

# row 4 winner: a step from the background to 1 nA and back
SETTLE_LOW_A = 0.1e-9
SETTLE_HIGH_A = 1e-9
SETTLE_START_S = 10e-6
SETTLE_HOLD_S = 400e-6
RISE_FRACTION = 0.9
FALL_FRACTION = 1 / 9

@dataclass(frozen=True)
class Candidate:
    name: str
    form: str
    w: float
    l: float
    stack: int = 1
    cap_ff: float = 0.0
    follower: tuple = ("nfet_01v8_lvt", 1.0, 0.5)
    bias: tuple = (1.26, 4.0)
    cascode: tuple = (1.0, 1.0)

    @property
    def area(self):
        return self.w * self.l * self.stack

    def label(self):
        shape = f"{self.w:g}/{self.l:g}"
        if self.stack > 1:
            shape = f"{self.stack} x {shape}"
        if self.form == "follower":
            shape += f", {self.cap_ff:g} fF"
        return f"{self.form} {shape}"


# netlists

def pfet_stack(prefix, drain, gate, stack, w, l):
    lines = []
    nodes = ["VDD"] + [f"{prefix.lower()}{index}" for index in range(1, stack)] + [drain]
    for index in range(stack):
        lines.append(f"X{prefix}{index} {nodes[index + 1]} {gate} {nodes[index]} VDD "
                     f"sky130_fd_pr__pfet_01v8 w={w:g} l={l:g}")
    return lines


def subckt(candidate, name="input_mirror"):
    if candidate.form not in ("plain", "follower"):
        raise ValueError(f"unknown mirror form {candidate.form!r}")
    if candidate.stack < 1:
        raise ValueError(f"stack must be at least 1, got {candidate.stack}")
    gate = "x" if candidate.form == "plain" else "g"
    lines = [f".subckt {name} {' '.join(PORTS)}",
             f"XC x vcasc pd VSS sky130_fd_pr__nfet_01v8 w={candidate.cascode[0]:g} l={candidate.cascode[1]:g}"]
    lines += pfet_stack("MI", "x", gate, candidate.stack, candidate.w, candidate.l)
    lines += pfet_stack("MO", "a", gate, candidate.stack, candidate.w, candidate.l)
    if candidate.form == "follower":
        model, w, l = candidate.follower
        lines.append(f"XF VDD x g VSS sky130_fd_pr__{model} w={w:g} l={l:g}")
        lines.append(f"XB g vbn VSS VSS sky130_fd_pr__nfet_01v8 w={candidate.bias[0]:g} l={candidate.bias[1]:g}")
        if candidate.cap_ff > 0:
            lines.append(f"CX x VDD {candidate.cap_ff:g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_subckt(text, name="input_mirror"):
    """Return (ports, body lines) of one subcircuit, continuation lines joined."""
    lines = spice_lines(text)
    found = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            if found is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            found = index
    if found is None:
        raise ValueError(f"no subcircuit {name}")
    body = []
    for line in lines[found + 1:]:
        if line.lower().startswith(".ends"):
            return lines[found].split()[2:], body
        body.append(line)
    raise ValueError(f"subcircuit {name} has no .ends")


def broken_loop(text, name="input_mirror"):
    """The same subcircuit with the follower's gate on a new port xf, so the loop can be opened there."""
    ports, body = read_subckt(text, name)
    if "x" in ports or "xf" in ports:
        raise ValueError(f"{name} already has a port x or xf")
    # the follower is the only nfet with its gate on x
    followers = []
    for index, line in enumerate(body):
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0][0].lower() == "x" and len(tokens) == 6 and "nfet" in tokens[5] and tokens[2] == "x":
            followers.append(index)
    if len(followers) != 1:
        raise ValueError(f"{name} holds {len(followers)} nfets with the gate on x, expected one follower")
    tokens = body[followers[0]].split()
    tokens[2] = "xf"
    body[followers[0]] = " ".join(tokens)
    return "\n".join([f".subckt {name}_open {' '.join(ports)} x xf"] + body + [f".ends {name}_open"]) + "\n"


# decks

def header(corner, title):
    return kit.header(corner, title) + [
        f"vdd VDD 0 {corner['vdd']}",
        # vcasc holds pd at PD_V at 10 nA through a replica of the cascode
        f"vpdref pdref 0 {PD_V}",
        "ireplica VDD vcref 10n",
        "xreplica vcref vcref pdref 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
        "evcasc vcasc 0 vcref 0 1"]


def instance(tag, name, vdd, current, opened=False, diode=REFERENCE_DIODE):
    # each instance has its own vbn diode at the reference current, photodiode and output source
    loop = f" n{tag} nf{tag}" if opened else ""
    lines = [f"x{tag} pd{tag} a{tag} vcasc vbn{tag} VDD{tag} 0{loop} {name}{'_open' if opened else ''}",
             f"vcell{tag} VDD{tag} 0 {vdd}",
             f"iref{tag} VDD vbn{tag} {REFERENCE_A:g}",
             f"xdiode{tag} vbn{tag} vbn{tag} 0 0 sky130_fd_pr__nfet_01v8 w={diode[0]:g} l={diode[1]:g}",
             f"xpd{tag} 0 pd{tag} sky130_fd_pr__model__parasitic__diode_ps2dn area={PHOTODIODE_AREA_UM2:g} "
             f"perim={PHOTODIODE_PERIMETER_UM:g}",
             f"vout{tag} a{tag} 0 {OUTPUT_V}",
             f"iph{tag} pd{tag} 0 dc {current:g}"]
    if opened:
        lines += [f"vi{tag} nf{tag} n{tag} dc 0 ac 0",
                  f"ii{tag} 0 nf{tag} dc 0 ac 0"]
    return lines


def echo(name, expression):
    return f"echo \"{name} = $&{expression}\""


def operating_lines(tags):
    lines = []
    for tag in tags:
        lines += [echo(f"pd_v_{tag}", f"v(pd{tag})"),
                  echo(f"out_a_{tag}", f"i(vout{tag})"),
                  echo(f"supply_a_{tag}", f"i(vcell{tag})")]
    return lines


def loop_deck(corner, definitions, entries):
    """entries: (tag, subcircuit, current); the loop of each is opened at its follower's gate."""
    lines = header(corner, "input mirror loop gain") + [text.strip() for text in definitions]
    for tag, name, current in entries:
        lines += instance(tag, name, corner["vdd"], current, opened=True)
    tags = [entry[0] for entry in entries]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += operating_lines(tags) + [echo(f"x_v_{tag}", f"v(n{tag})") for tag in tags]
    lines += [f"alter vi{tag} ac = 1" for tag in tags] + ["ac dec 20 1 1e9"]
    lines += [f"alter vi{tag} ac = 0" for tag in tags] + [f"alter ii{tag} ac = 1" for tag in tags]
    lines += ["ac dec 20 1 1e9"]
    for tag in tags:
        lines += [f"let tv = -ac1.v(n{tag}) / ac1.v(nf{tag})",
                  f"let ti = ac2.i(vi{tag}) / (1 - ac2.i(vi{tag}))",
                  "let t = (tv * ti - 1) / (tv + ti + 2)",
                  "let t_re = real(t)",
                  "let t_im = imag(t)",
                  f"wrdata loop_{tag}.txt t_re t_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_window(current):
    # twenty time constants of 1 pF behind the input device's 1/gm
    return 20 * 1e-12 * 0.035 / current


def step_deck(corner, definitions, tag, name, current, fraction=STEP_FRACTION):
    # a small step of the photocurrent, so the response shows the loop's own damping
    window = step_window(current)
    start = window / 4
    lines = header(corner, "input mirror step") + [text.strip() for text in definitions]
    lines += instance(tag, name, corner["vdd"], current)
    lines += [f"istep{tag} pd{tag} 0 dc 0 pwl(0 0 {start:g} 0 {start + window / 1e4:g} {fraction * current:g})",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {window / 2000:g} {start + window:g}",
              f"wrdata step_{tag}.txt i(vout{tag})",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", start


def bench_deck(corner, definitions, entries, gates, currents, low=SETTLE_LOW_A, high=SETTLE_HIGH_A,
               hold=SETTLE_HOLD_S):
    """Operating points at each of currents, gm/ID at 10 nA and the row 4 step, for every (tag, subcircuit)."""
    up = SETTLE_START_S
    down = up + hold
    edge = 1e-8
    tags = [entry[0] for entry in entries]
    lines = header(corner, "input mirror operating points and settling") + [text.strip() for text in definitions]
    for tag, name in entries:
        lines += instance(tag, name, corner["vdd"], low)
        lines.append(f"istep{tag} pd{tag} 0 dc 0 pwl(0 0 {up:g} 0 {up + edge:g} {high - low:g} {down:g} "
                     f"{high - low:g} {down + edge:g} 0)")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, current in enumerate(currents):
        lines += [f"alter iph{tag} dc = {current:g}" for tag in tags] + ["op"]
        for tag in tags:
            lines += [echo(f"out_a_{tag}_{index}", f"i(vout{tag})"),
                      echo(f"x_v_{tag}_{index}", f"v(x{tag}.x)"),
                      echo(f"pd_v_{tag}_{index}", f"v(pd{tag})"),
                      echo(f"supply_a_{tag}_{index}", f"i(vcell{tag})")]
    # the output held where a winner's a sits at ss, -40 C in maximum mode
    lines += [f"alter vout{tag} dc = {WINNER_A_V}" for tag in tags] + ["op"]
    lines += [echo(f"winner_out_a_{tag}", f"i(vout{tag})") for tag in tags]
    lines += [f"alter vout{tag} dc = {OUTPUT_V}" for tag in tags]
    for side, scale in (("low", 0.99), ("high", 1.01)):
        lines += [f"alter iph{tag} dc = {scale * MATCH_A:g}" for tag in tags] + ["op"]
        lines += [echo(f"gate_{side}_v_{tag}", f"v(x{tag}.{gates[tag]})") for tag in tags]
    lines += [f"alter iph{tag} dc = {low:g}" for tag in tags]
    lines += [f"tran {hold / 4000:g} {down + hold:g}"]
    lines += [f"wrdata settle_{tag}.txt i(vout{tag})" for tag in tags]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", up, down


def read_columns(path, count):
    """Rows of floats from an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    try:
        [float(field) for field in lines[0].split()]
    except ValueError:
        pass
    else:
        raise SimulationError(f"{path} has no header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != count:
            raise SimulationError(f"{path}: line {number} has {len(fields)} columns, expected {count}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path}: line {number} is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    return rows


# loop figures

def phase_margin(frequencies, gains):
    # the phase is unwrapped from the lowest frequency, where a negative feedback loop's T is real and positive;
    # every unity crossing is taken, because a resonance can cross again past -180 degrees
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise ValueError("loop gain needs two or more points of matching length")
    if not all(math.isfinite(value) for value in frequencies) or \
            not all(cmath.isfinite(gain) and gain != 0 for gain in gains):
        raise ValueError("loop gain holds a non-finite or zero point")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies must rise")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise ValueError(f"loop gain is {magnitudes[0]:.3g} at the lowest frequency, not above 1")
    if magnitudes[-1] >= 1:
        raise ValueError("loop gain is not below 1 at the highest frequency")
    if gains[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    crossings = []
    for index in range(1, len(gains)):
        if (magnitudes[index - 1] - 1) * (magnitudes[index] - 1) <= 0 and magnitudes[index - 1] != 1:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            part = low / (low - high)
            log_f = math.log(frequencies[index - 1]) + part * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + part * (phases[index] - phases[index - 1])
            crossings.append((180.0 + math.degrees(phase), math.exp(log_f)))
    margin, unity = min(crossings)
    return unity, margin


def overshoot(times, values, start, tail=0.1):
    """Peak overshoot of a step response in percent of the step, and the 2 % settling time after start."""
    before = [value for time, value in zip(times, values) if time <= start]
    after = [(time, value) for time, value in zip(times, values) if time > start]
    if not before or len(after) < 2:
        raise ValueError("the response must hold points before and after the step")
    initial, final = before[-1], after[-1][1]
    step = final - initial
    if step == 0:
        raise ValueError("the response does not move")
    end = after[-1][0]
    last = [value for time, value in after if time >= end - tail * (end - start)]
    if max(abs(value - final) for value in last) > 0.005 * abs(step):
        raise ValueError("the response is still moving at the end of the window")
    peak = max((value - initial) / step for _, value in after)
    settled = start
    for time, value in after:
        if abs(value - final) > 0.02 * abs(step):
            settled = time
    return 100.0 * max(peak - 1.0, 0.0), settled - start


def crossing(times, values, start, level):
    """First time after start at which values cross level, interpolated, measured from start."""
    previous = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if previous is not None:
            last_time, last_value = previous
            if (last_value - level) * (value - level) <= 0 and last_value != value:
                return last_time + (level - last_value) / (value - last_value) * (time - last_time) - start
        previous = (time, value)
    return None


def edges(times, values, up, down, settled=0.05):
    """Rise time to 90 % and fall time to 1/9 of a step up at up and back down at down."""
    if not times or times[0] > up or times[-1] <= down:
        raise ValueError("the waveform does not cover both steps")
    before = [value for time, value in zip(times, values) if time <= up][-1]
    held = [value for time, value in zip(times, values) if down - 0.1 * (down - up) <= time <= down]
    high = held[-1]
    after = values[-1]
    step = high - before
    if step <= 0:
        raise ValueError("the output does not rise")
    if abs(after - before) > settled * step:
        raise ValueError("the output has not returned to its starting level by the end")
    if max(held) - min(held) > 0.02 * step:
        raise ValueError("the output has not settled high by the step down")
    rise = crossing(times, values, up, before + RISE_FRACTION * step)
    fall = crossing(times, values, down, after + FALL_FRACTION * step)
    if rise is None or rise > down - up:
        raise ValueError("the output does not reach 90 % of its step before the step down")
    if fall is None:
        raise ValueError("the output does not fall back")
    return rise, fall


def settle_figures(folder, tag, up, down):
    rows = read_columns(folder / f"settle_{tag}.txt", 2)
    rise, fall = edges([row[0] for row in rows], [row[1] for row in rows], up, down)
    return {"rise_s": rise, "fall_s": fall}


def loop_figures(output, folder, tag):
    values = figures(output, [f"{name}_{tag}" for name in ("x_v", "pd_v", "out_a", "supply_a")])
    values = {name[:-len(tag) - 1]: value for name, value in values.items()}
    values["supply_a"] = -values["supply_a"]
    rows = read_columns(folder / f"loop_{tag}.txt", 3)
    frequencies = [row[0] for row in rows]
    gains = [complex(row[1], row[2]) for row in rows]
    unity, margin = phase_margin(frequencies, gains)
    values.update(unity_hz=unity, phase_margin_deg=margin, dc_gain=abs(gains[0]))
    return values


def loop_corner(corner, cell_text, currents, folder, name="input_mirror"):
    definitions = [broken_loop(cell_text, name)]
    entries = [(str(index), name, current) for index, current in enumerate(currents)]
    output = run_deck(folder, "loop.sp", loop_deck(corner, definitions, entries))
    return [loop_figures(output, folder, tag) for tag, _, _ in entries]


def step_point(corner, cell_text, current, folder, name="input_mirror"):
    deck, start = step_deck(corner, [cell_text], "0", name, current)
    run_deck(folder, "step.sp", deck)
    rows = read_columns(folder / "step_0.txt", 2)
    peak, settle = overshoot([row[0] for row in rows], [row[1] for row in rows], start)
    return {"overshoot_pct": peak, "settle_s": settle}


def loop_table(cell_text, corner_names, currents=LOOP_CURRENTS, tag="cell", jobs=4):
    table = corners()
    folder = BUILD / tag
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        loops = {name: pool.submit(loop_corner, table[name], cell_text, currents, folder / name)
                 for name in corner_names}
        steps = {(name, current): pool.submit(step_point, table[name], cell_text, current,
                                              folder / name / f"step_{current:.0e}")
                 for name in corner_names for current in currents}
        rows = []
        for name in corner_names:
            for current, values in zip(currents, loops[name].result()):
                rows.append(dict(corner=name, current=current, **values, **steps[(name, current)].result()))
    return rows


def write_loop_csv(rows, path=LOOP_CSV, source=""):
    lines = [BANNER + (f" from {source}" if source else ""),
             "corner,current_a,phase_margin_deg,unity_hz,dc_gain,overshoot_pct,settle_us,x_v,pd_v,supply_ua"]
    for row in rows:
        lines.append(f"{row['corner']},{row['current']:.0e},{row['phase_margin_deg']:.1f},{row['unity_hz']:.4g},"
                     f"{row['dc_gain']:.4g},{row['overshoot_pct']:.1f},{1e6 * row['settle_s']:.3g},"
                     f"{row['x_v']:.3f},{row['pd_v']:.3f},{1e6 * row['supply_a']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop stability of the input mirror")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC)
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--csv", type=Path)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        sys.exit(f"mirror: {args.netlist} is missing")
    args.netlist = args.netlist.resolve()
    text = args.netlist.read_text()
    names = args.corners or list(corners())
    rows = loop_table(text, names, tag=args.netlist.stem, jobs=args.jobs)

    print(f"{'corner':8} {'input':>7} {'margin':>7} {'unity':>10} {'overshoot':>9} {'settle':>9} {'x':>6} {'pd':>6}")
    worst = min(row["phase_margin_deg"] for row in rows)
    for row in rows:
        print(f"{row['corner']:8} {row['current'] * 1e9:6.1f}n {row['phase_margin_deg']:6.1f}d "
              f"{row['unity_hz']:9.4g}Hz {row['overshoot_pct']:8.1f}% {row['settle_s'] * 1e6:7.3g}us "
              f"{row['x_v']:6.3f} {row['pd_v']:6.3f}")
    print(f"phase_margin_min_deg = {worst:.1f}")
    if args.csv:
        write_loop_csv(rows, args.csv, source=str(args.netlist.relative_to(ROOT)) if args.netlist.is_relative_to(ROOT) else "")
    if worst < PHASE_MARGIN_MIN_DEG:
        sys.exit(f"mirror: phase margin {worst:.1f} degrees is below {PHASE_MARGIN_MIN_DEG:g}")


if __name__ == "__main__":
    main()
