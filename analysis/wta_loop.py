#!/usr/bin/env python3
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from analysis import kit
from analysis.kit import ROOT, SimulationError, corners, figures, run_deck
from analysis.mirror import (PD_V, PHOTODIODE_AREA_UM2, PHOTODIODE_PERIMETER_UM, REFERENCE_A, REFERENCE_DIODE,
                             phase_margin, read_columns, read_subckt)

BUILD = ROOT / "build" / "wta_loop"
EXTRACTED = ROOT / "build" / "extracted"
BANNER = "# written by analysis/wta_loop.py"

PIXELS = 20
GROUPS = 5
WINNER = 10
HUB = 2
STARVE_A = 0.1e-6
BIT_LOAD_F = 10e-12
# extracted group-net wiring of the default tile, least and most of the five nets; the benches take the most
TRACK_F = (261e-15, 350e-15)

LOOP_CURRENTS = (0.1e-9, 0.3e-9, 1e-9, 3e-9, 10e-9, 36e-9)
LOSER_RATIO = 0.1
MODES = ("centroid", "maximum")
PHASE_MARGIN_MIN_DEG = 45.0

KICK_FRACTION = 0.02
KICK_WIDTH_S = 1e-6
KICK_STEP_S = 1e-9
KICK_AT_S = 0.5e-6
KICK_WINDOW_1NA_S = 20e-6
# a kick in maximum mode at 0.1 nA would need 200 us at 1 ns steps on twenty mirrors (about 2,400 s)
KICK_POINTS = {"centroid": (0.1e-9, 1e-9, 36e-9), "maximum": (1e-9, 36e-9)}
KICK_HOLD_V = 0.01


@dataclass(frozen=True)
class Candidate:
    """One element and input mirror: sizes in um (M_S's width over all its fingers), capacitor on a as a kit
    device."""
    name: str
    ms: tuple = (12.0, 8.0)
    ms_model: str = "nfet_01v8"
    # capacitor on a: (model, w, l), a transistor's gate with its source, drain and body on VSS, or a MIM to VSS
    cap: tuple = ()
    # follower from VDD on a: (w, l), its gate at clamp_v or, with a clamp_follower (w, l), on a pfet follower of
    # the group net biased from vsp
    clamp: tuple = ()
    clamp_v: float = 1.2
    clamp_follower: tuple = ()
    # "group": one follower per group net with its body on its source; "pixel": one in every element, body on VDD
    clamp_scope: str = "group"
    gain: int = 1
    drawn: bool = False

    def label(self):
        parts = [f"M_S {self.ms[0]:g}/{self.ms[1]:g}"]
        if self.ms_model != "nfet_01v8":
            parts[0] += f" {self.ms_model}"
        if self.drawn:
            parts[0] += f" in {MS_FINGERS} fingers"
        if self.cap:
            parts.append(f"{self.cap[0]} {self.cap[1]:g}/{self.cap[2]:g} on a")
        if self.clamp and self.clamp_follower:
            parts.append(f"clamp {self.clamp[0]:g}/{self.clamp[1]:g} from a {self.clamp_follower[0]:g}/"
                         f"{self.clamp_follower[1]:g} pfet follower of the group net in every "
                         + ("element" if self.clamp_scope == "pixel" else "group"))
        elif self.clamp:
            parts.append(f"clamp {self.clamp[0]:g}/{self.clamp[1]:g} at {self.clamp_v:g} V")
        if self.gain != 1:
            parts.append(f"mirror gain {self.gain}")
        return ", ".join(parts)


DRAWN = Candidate("drawn", ms=(24.0, 2.0), cap=("nfet_01v8", 3.5, 3.5), clamp=(0.42, 8.0), clamp_follower=(4.0, 0.5),
                  clamp_scope="pixel", drawn=True)


# netlists

PORTS = ["a", "d", "sink", "vsp", "VDD", "VSS"]
MS_FINGERS = 2
FOLLOWER_BIAS = (0.42, 4.0)

# model, gate, drain and source (either way round) and body of each device of the drawn element; None stands for
# the clamp's own net, which is not a port
ROLES = {
    "MS": ("nfet_01v8", "sink", ("a", "VSS"), "VSS"),
    "MF": ("nfet_01v8", "a", ("d", "sink"), "VSS"),
    "CA": ("nfet_01v8", "a", ("VSS", "VSS"), "VSS"),
    "CL": ("nfet_01v8", None, ("VDD", "a"), "VSS"),
    "CF": ("pfet_01v8", "sink", ("VSS", None), "VDD"),
    "CB": ("pfet_01v8", "vsp", (None, "VDD"), "VDD"),
}
ROLE_NAMES = {"MS": "M_S", "MF": "M_F", "CA": "the capacitor on a", "CL": "the clamp", "CF": "the clamp follower",
              "CB": "the follower bias"}


def device(line):
    """(name, nodes, model, parameters) of a four-terminal kit transistor line, or None."""
    tokens = line.split()
    plain = [token for token in tokens if "=" not in token]
    if plain[0][0].lower() != "x" or len(plain) != 6 or "fet" not in plain[5]:
        return None
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    return plain[0], plain[1:5], plain[5], parameters


def format_device(name, nodes, model, parameters):
    return " ".join([name] + list(nodes) + [model] + [f"{key}={value}" for key, value in parameters.items()])


def role(nodes, model):
    """(role, clamp net) of a transistor of the drawn element, or None, with drain and source taken either way."""
    drain, gate, source, body = nodes
    for name, (kind, role_gate, pair, role_body) in ROLES.items():
        if model != f"sky130_fd_pr__{kind}" or body != role_body:
            continue
        for order in ((drain, source), (source, drain)):
            nets = set()
            for node, expected in zip((gate, *order), (role_gate, *pair)):
                if expected is None and node not in PORTS:
                    nets.add(node)
                elif node != expected:
                    break
            else:
                if len(nets) <= 1:
                    return name, next(iter(nets), None)
    return None


def read_element(text):
    """Devices of the extracted element by role, its clamp net and its wiring."""
    ports, body = read_subckt(text, "wta_element")
    if ports != PORTS:
        raise ValueError(f"wta_element has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    found = {name: [] for name in ROLES}
    nets = set()
    wiring = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() == "c" and len(tokens) == 4:
            wiring.append(line)
            continue
        parts = device(line)
        matched = parts and role(parts[1], parts[2])
        if not matched:
            raise ValueError(f"wta_element holds {tokens[0]}, which is none of its devices: {line}")
        found[matched[0]].append(parts)
        if matched[1]:
            nets.add(matched[1])
    expected = {**dict.fromkeys(ROLES, 1), "MS": MS_FINGERS}
    for name, count in expected.items():
        if not found[name]:
            raise ValueError(f"wta_element lacks {ROLE_NAMES[name]}")
        if len(found[name]) != count:
            held = ", ".join(entry[0] for entry in found[name])
            raise ValueError(f"wta_element holds {len(found[name])} of {ROLE_NAMES[name]} ({held}), expected {count}")
    if len(nets) != 1:
        raise ValueError(f"the clamp, its follower and its bias of wta_element do not share one net: {sorted(nets)}")
    net = nets.pop()
    for line in wiring:
        strange = [node for node in line.split()[1:3] if node not in PORTS and node != net]
        if strange:
            raise ValueError(f"wta_element has wiring on {strange[0]}, which is neither a port nor the clamp net")
    return found, net, wiring


def sizes(entry):
    name, _, _, parameters = entry
    try:
        return float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise ValueError(f"wta_element's {name} has no plain w and l") from None


def check_drawn(candidate, found):
    """The extracted sizes against those the drawn candidate names, so that its label describes the cell."""
    fingers = [sizes(entry) for entry in found["MS"]]
    if len({length for _, length in fingers}) != 1:
        raise ValueError(f"the fingers of M_S differ in length: {sorted(length for _, length in fingers)} um")
    if candidate.ms_model != ROLES["MS"][0] or (candidate.cap and candidate.cap[0] != ROLES["CA"][0]):
        raise ValueError(f"{candidate.name} names models that the drawn element does not hold")
    if candidate.clamp_scope != "pixel" or not candidate.clamp_follower:
        raise ValueError(f"{candidate.name} has no clamp follower in every element, as the drawn element has")
    pairs = [("M_S", (sum(width for width, _ in fingers), fingers[0][1]), candidate.ms),
             (ROLE_NAMES["CA"], sizes(found["CA"][0]), candidate.cap[1:]),
             (ROLE_NAMES["CL"], sizes(found["CL"][0]), candidate.clamp),
             (ROLE_NAMES["CF"], sizes(found["CF"][0]), candidate.clamp_follower),
             (ROLE_NAMES["CB"], sizes(found["CB"][0]), FOLLOWER_BIAS)]
    for what, extracted, named in pairs:
        if len(named) != 2 or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(extracted, named)):
            raise ValueError(f"{what} of wta_element is {extracted[0]:g}/{extracted[1]:g} um, but {candidate.name} "
                             f"names {'/'.join(f'{value:g}' for value in named) or 'none'}")


def element(candidate, text, opened=False):
    """The drawn element with its devices named by role, or for a candidate the drawn element's M_F and wiring with
    the candidate's own M_S, capacitor and clamp; M_S's gate is on gs when opened."""
    if candidate.clamp_scope not in ("group", "pixel"):
        raise ValueError(f"clamp scope {candidate.clamp_scope!r} is neither group nor pixel")
    found, net, wiring = read_element(text)
    gate = "gs" if opened else "sink"
    _, nodes, model, parameters = found["MF"][0]
    body = [format_device("XMF", nodes, model, parameters)]
    if candidate.drawn:
        check_drawn(candidate, found)
        for index, (_, nodes, model, parameters) in enumerate(found["MS"]):
            body.append(format_device(f"XMS{index}", [nodes[0], gate] + nodes[2:], model, parameters))
        for name in ("CA", "CL", "CF", "CB"):
            _, nodes, model, parameters = found[name][0]
            body.append(format_device(f"X{name}", nodes, model, parameters))
        body += wiring
    else:
        width, length = candidate.ms
        diffusion = 0.29
        parameters = {"w": f"{width:g}", "l": f"{length:g}", "ad": f"{diffusion * width:.4g}",
                      "as": f"{diffusion * width:.4g}", "pd": f"{2 * width + 2 * diffusion:.4g}",
                      "ps": f"{2 * width + 2 * diffusion:.4g}"}
        body.append(format_device("XMS0", ["a", gate, "VSS", "VSS"], f"sky130_fd_pr__{candidate.ms_model}", parameters))
        # the clamp net's wiring stays only where the candidate has that net, since a node held by capacitors alone
        # has no operating point
        pixel = bool(candidate.clamp) and candidate.clamp_scope == "pixel"
        body += [line for line in wiring if pixel or net not in line.split()[1:3]]
        if candidate.cap:
            kind, width, length = candidate.cap
            if kind.startswith("cap_mim"):
                body.append(f"XCA a VSS sky130_fd_pr__{kind} w={width:g} l={length:g}")
            else:
                body.append(f"XCA VSS a VSS VSS sky130_fd_pr__{kind} w={width:g} l={length:g}")
        if pixel:
            width, length = candidate.clamp_follower
            body += [f"XCF VSS sink {net} VDD sky130_fd_pr__pfet_01v8 w={width:g} l={length:g}",
                     f"XCB {net} vsp VDD VDD sky130_fd_pr__pfet_01v8 w={FOLLOWER_BIAS[0]:g} l={FOLLOWER_BIAS[1]:g}",
                     f"XCL VDD {net} a VSS sky130_fd_pr__nfet_01v8 w={candidate.clamp[0]:g} l={candidate.clamp[1]:g}"]
        elif candidate.clamp:
            body.append(f"XCL VDD vsp a VSS sky130_fd_pr__nfet_01v8 w={candidate.clamp[0]:g} l={candidate.clamp[1]:g}")
    suffix = "_open" if opened else ""
    ports = PORTS + (["gs"] if opened else [])
    return "\n".join([f".subckt wta_element{suffix} {' '.join(ports)}"] + body + [f".ends wta_element{suffix}"])


def mirror(candidate, text):
    """The extracted input mirror with its output stack repeated gain times."""
    if isinstance(candidate.gain, bool) or not isinstance(candidate.gain, int) or candidate.gain < 1:
        raise ValueError(f"mirror gain must be a whole number of one or more, got {candidate.gain!r}")
    ports, body = read_subckt(text, "input_mirror")
    output = {"a"} | {f"mo{index}" for index in range(1, 6)}
    count = 0
    for index, line in enumerate(body):
        parts = device(line)
        if parts and "pfet" in parts[2] and ({parts[1][0], parts[1][2]} & output):
            name, nodes, model, parameters = parts
            if candidate.gain != 1:
                parameters["m"] = str(candidate.gain)
            body[index] = format_device(name, nodes, model, parameters)
            count += 1
    if count != 6:
        raise ValueError(f"input_mirror holds {count} output stack devices, expected 6")
    return "\n".join([f".subckt input_mirror {' '.join(ports)}"] + body + [".ends input_mirror"])


def leaf(name, folder=EXTRACTED):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing (make extracted writes it)")
    return path.read_text()


@dataclass
class Bench:
    """One group (centroid mode) or the whole line with its switches (maximum mode)."""
    candidate: Candidate
    mode: str
    inputs: dict
    track_f: float = TRACK_F[1]
    opened: bool = False
    # output_load on every d, or only its mirror diode, which is all that the loop sees
    loads: str = "diode"
    extra: list = field(default_factory=list)
    # the pixels expected to win at the operating point, for the nodesets on out
    winners: tuple = ()
    nodesets: bool = True

    def pixels(self):
        if self.mode == "centroid":
            return [pixel for pixel in range(PIXELS) if pixel % GROUPS == WINNER % GROUPS]
        if self.mode == "maximum":
            return list(range(PIXELS))
        raise ValueError(f"unknown mode {self.mode!r}")

    def groups(self):
        return sorted({pixel % GROUPS for pixel in self.pixels()})

    def expected_winners(self):
        if self.winners:
            return set(self.winners)
        if not self.inputs:
            raise ValueError("a bench without inputs names its winners")
        if self.mode == "maximum":
            return {max(self.pixels(), key=lambda pixel: self.inputs.get(pixel, 0))}
        return {max((pixel for pixel in self.pixels() if pixel % GROUPS == group),
                    key=lambda pixel: self.inputs.get(pixel, 0)) for group in self.groups()}


def clamp_gate(candidate, group):
    """The node on the element's vsp port: the follower bias, a group's follower or the fixed clamp voltage."""
    if candidate.clamp and not candidate.clamp_follower:
        return "vclamp"
    if candidate.clamp_follower and candidate.clamp_scope == "group":
        return f"vclamp{group}"
    return "vsp"


def netlist(bench, corner, folder=EXTRACTED):
    candidate = bench.candidate
    texts = [element(candidate, leaf("wta_element", folder))]
    if bench.opened:
        texts.append(element(candidate, leaf("wta_element", folder), opened=True))
    texts += [mirror(candidate, leaf("input_mirror", folder)), leaf("group_sink", folder).strip(),
              leaf("merge_switch", folder).strip()]
    if bench.loads == "output":
        texts.append(leaf("output_load", folder).strip())
    vdd = corner["vdd"]
    lines = kit.header(corner, f"wta loop, {bench.mode} mode, {candidate.name}") + texts
    lines += [f"vdd VDD 0 {vdd}",
              f"vddd VDDD 0 {vdd}",
              f"iref VDD vbn {REFERENCE_A:g}",
              f"xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={REFERENCE_DIODE[0]:g} l={REFERENCE_DIODE[1]:g}",
              f"vpdref pdref 0 {PD_V}",
              "ireplica VDD vcref 10n",
              "xreplica vcref vcref pdref 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
              "evcasc vcasc 0 vcref 0 1",
              f"vclamp vclamp 0 {candidate.clamp_v:g}",
              f"istarve vsp 0 {STARVE_A:g}",
              "xstarve vsp vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4",
              "vr vr 0 {}".format(vdd if bench.mode == "maximum" else 0)]
    for group in bench.groups():
        lines += [f"xsink{group} sink{group} vbn 0 group_sink",
                  f"ctrack{group} sink{group} 0 {bench.track_f:g}"]
        if candidate.clamp_follower and candidate.clamp_scope == "group":
            width, length = candidate.clamp_follower
            lines += [f"xcf{group} 0 sink{group} vclamp{group} vclamp{group} sky130_fd_pr__pfet_01v8 w={width:g} l={length:g}",
                      f"xcb{group} vclamp{group} vsp VDD VDD sky130_fd_pr__pfet_01v8 w={FOLLOWER_BIAS[0]:g} "
                      f"l={FOLLOWER_BIAS[1]:g}"]
        if bench.mode == "maximum" and group != HUB:
            lines.append(f"xmerge{group} sink{group} sink{HUB} vr 0 merge_switch")
    winners = bench.expected_winners() if bench.loads == "output" else set()
    for pixel in bench.pixels():
        group = pixel % GROUPS
        opened = bench.opened and pixel == WINNER
        lines += [f"xm{pixel} pd{pixel} a{pixel} vcasc vbn VDD 0 input_mirror",
                  f"xpd{pixel} 0 pd{pixel} sky130_fd_pr__model__parasitic__diode_ps2dn "
                  f"area={PHOTODIODE_AREA_UM2:g} perim={PHOTODIODE_PERIMETER_UM:g}",
                  f"iph{pixel} pd{pixel} 0 dc {bench.inputs.get(pixel, 0):g}",
                  f"xe{pixel} a{pixel} d{pixel} sink{group} {clamp_gate(candidate, group)} VDD 0"
                  + (" gs wta_element_open" if opened else " wta_element")]
        if bench.loads == "output":
            # the operating point starts from the expected outputs; a nodeset on the Schmitt triggers' nodes as
            # well made gmin and source stepping fail
            high = pixel in winners
            lines += [f"xo{pixel} d{pixel} out{pixel} bit{pixel} vsp VDD 0 VDDD 0 output_load",
                      f"cbit{pixel} bit{pixel} 0 {BIT_LOAD_F:g}"]
            if bench.nodesets:
                lines.append(f".nodeset v(out{pixel})={vdd - 0.1 if high else 0:g}")
        elif bench.loads == "diode":
            lines.append(f"xo{pixel} d{pixel} d{pixel} VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1")
        else:
            raise ValueError(f"unknown loads {bench.loads!r}")
        if opened:
            lines += [f"vi gs sink{group} dc 0 ac 0",
                      "ii 0 gs dc 0 ac 0"]
    return lines + bench.extra


# ngspice warns of a singular matrix on the load resistors' inner nodes during dynamic gmin stepping and then
# converges by true gmin stepping, so the warning is accepted only when a stepping completed after it
STEPPED_ERRORS = re.compile(r"^\s*error|timestep too small|no convergence|aborted|could not find", re.I)
STEPPING = re.compile(r"(gmin|source) stepping (completed|failed)", re.I)


def check_stepping(output, where):
    if "transient op started" in output.lower():
        raise SimulationError(f"the operating point in {where} fell back to ngspice's transient op, which does not "
                              "converge to the tolerances")
    lines = output.splitlines()
    warnings = [index for index, line in enumerate(lines) if "singular matrix" in line.lower()]
    for index, end in zip(warnings, warnings[1:] + [len(lines)]):
        line = lines[index]
        notes = [match[2].lower() for match in map(STEPPING.search, lines[index + 1:end]) if match]
        if "completed" not in notes:
            raise SimulationError(f"ngspice reported {line.strip()!r} in {where} and no stepping completed after it")


def run_stepped(folder, name, deck):
    output = run_deck(folder, name, deck, errors=STEPPED_ERRORS)
    # ngspice writes its stepping notes to stderr, which run_deck keeps beside stdout in the .out file
    check_stepping((Path(folder) / (name + ".out")).read_text(), Path(folder) / name)
    return output


def inputs(winner_a, ratio=LOSER_RATIO, winner=WINNER):
    return {pixel: (winner_a if pixel == winner else ratio * winner_a) for pixel in range(PIXELS)}


def echo(name, expression):
    return f"echo \"{name} = $&{expression}\""


RAIL_MARGIN_V = 0.1
VALUE = re.compile(r"^([\w.#:\[\]]+) = (\S+)$")


def operating_point(output, bench, vdd):
    """Node voltages and source currents of a `print all` after op, refused when a node lies beyond a rail."""
    values = kit.printed_values(output, VALUE)
    needed = ([f"{node}{pixel}" for pixel in bench.pixels() for node in ("a", "d")]
              + [f"out{pixel}" for pixel in bench.pixels() if bench.loads == "output"]
              + [f"sink{group}" for group in bench.groups()] + ["vdd#branch"])
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"the operating point holds no {', '.join(missing[:5])}")
    if not all(math.isfinite(value) for value in values.values()):
        raise SimulationError("the operating point holds a value that is not finite")
    beyond = [(name, value) for name, value in values.items()
              if "#branch" not in name and not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V]
    if beyond:
        name, value = max(beyond, key=lambda item: abs(item[1]))
        raise SimulationError(f"non-physical operating point: {len(beyond)} nodes beyond the rails, {name} at {value:.4g} V")
    losers = [pixel for pixel in bench.pixels() if pixel != WINNER]
    state = {"sink_v": values[f"sink{WINNER % GROUPS}"], "winner_a_v": values[f"a{WINNER}"],
             "winner_d_v": values[f"d{WINNER}"],
             "loser_a_v": max(values[f"a{pixel}"] for pixel in losers),
             "supply_a": -values["vdd#branch"]}
    if bench.loads == "output":
        state["winner_out_v"] = values[f"out{WINNER}"]
        state["loser_out_v"] = max(values[f"out{pixel}"] for pixel in losers)
    return state


DEVICE_FIGURES = {"ms": ("gm", "gds", "id", "cdg", "cgg", "cdd"), "mf": ("gm", "gmbs", "gds", "id", "cgg"),
                  "ca": ("cgg",)}


def device_instances(candidate):
    """(role, instance, model) of every device whose operating point the table keeps, M_S once for each finger."""
    fingers = MS_FINGERS if candidate.drawn else 1
    found = [("ms", f"xms{index}", candidate.ms_model) for index in range(fingers)] + [("mf", "xmf", "nfet_01v8")]
    if candidate.cap and not candidate.cap[0].startswith("cap_mim"):
        found.append(("ca", "xca", candidate.cap[0]))
    return found


def device_path(instance, model):
    return f"@m.xe{WINNER}.{instance}.msky130_fd_pr__{model}"


def device_names(bench):
    return [f"{instance}_{name}" for role, instance, _ in device_instances(bench.candidate)
            for name in DEVICE_FIGURES[role]]


def device_lines(bench):
    return [echo(f"{instance}_{name}", f"{device_path(instance, model)}[{name}]")
            for role, instance, model in device_instances(bench.candidate) for name in DEVICE_FIGURES[role]]


def device_figures(values, candidate):
    """Figures of each role from those of its instances, summed over the fingers of M_S."""
    found = {}
    for role, instance, _ in device_instances(candidate):
        for name in DEVICE_FIGURES[role]:
            found[f"{role}_{name}"] = found.get(f"{role}_{name}", 0.0) + values[f"{instance}_{name}"]
    return found


def loop_deck(bench, corner, folder=EXTRACTED):
    lines = netlist(replace(bench, opened=True), corner, folder)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "print all"]
    lines += device_lines(bench)
    lines += ["alter vi ac = 1", "ac dec 20 1 1e9", "alter vi ac = 0", "alter ii ac = 1", "ac dec 20 1 1e9",
              f"let tv = -ac1.v(sink{WINNER % GROUPS}) / ac1.v(gs)",
              "let ti = ac2.i(vi) / (1 - ac2.i(vi))",
              "let t = (tv * ti - 1) / (tv + ti + 2)",
              "let t_re = real(t)", "let t_im = imag(t)",
              "wrdata loop.txt t_re t_im", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_window(current):
    return KICK_WINDOW_1NA_S * max(1.0, 1e-9 / current)


def kick_deck(bench, corner, current, folder=EXTRACTED):
    window = kick_window(current)
    kick = KICK_FRACTION * current
    lines = netlist(bench, corner, folder)
    lines += [f"ikick VDD a{WINNER} pulse(0 {kick:g} {KICK_AT_S:g} 10n 10n {KICK_WIDTH_S:g} 1)",
              ".option method=gear",
              ".control", "set wr_singlescale", "set wr_vecnames", "op", "print all"]
    lines += [f"tran {KICK_STEP_S:g} {KICK_AT_S + window:g} 0 {KICK_STEP_S:g}",
              f"wrdata kick.txt v(a{WINNER}) v(sink{WINNER % GROUPS})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# figures

def loop_point(bench, corner, folder):
    output = run_stepped(folder, "loop.sp", loop_deck(bench, corner))
    values = operating_point(output, bench, corner["vdd"])
    values.update(device_figures(figures(output, device_names(bench)), bench.candidate))
    rows = read_columns(Path(folder) / "loop.txt", 3)
    frequencies = [row[0] for row in rows]
    gains = [complex(row[1], row[2]) for row in rows]
    unity, margin = loop_margin(frequencies, gains)
    values.update(unity_hz=unity, phase_margin_deg=margin, dc_gain=abs(gains[0]))
    return values


def loop_margin(frequencies, gains):
    """Unity frequency and least phase margin, or None for both when the loop gain stays below 1, as it does where
    the dark current leaves the winner only a few per cent above the losers and its clamp takes part of a."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise ValueError("loop gain needs two or more points of matching length")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies must rise")
    if all(abs(gain) < 1 for gain in gains):
        return None, None
    return phase_margin(frequencies, gains)


def least(rows):
    """The row of least phase margin; a loop gain below 1 at every frequency has no crossing and holds."""
    crossing = [row for row in rows if row["phase_margin_deg"] is not None]
    if not rows:
        raise ValueError("no loop points")
    if not crossing:
        return None
    return min(crossing, key=lambda row: row["phase_margin_deg"])


def kick_verdict(times, winner_a, sink, start, hold=KICK_HOLD_V):
    """Whether a and the group net return within hold of their levels before the kick, and the last deviation."""
    if not len(times) == len(winner_a) == len(sink):
        raise ValueError("the kick waveforms and the time points differ in length")
    before = [index for index, time in enumerate(times) if time <= start]
    if not before or times[-1] <= start + KICK_WIDTH_S:
        raise ValueError("the kick run does not cover the kick")
    a0, s0 = winner_a[before[-1]], sink[before[-1]]
    deviation = max(abs(winner_a[-1] - a0), abs(sink[-1] - s0))
    peak = max(max(abs(value - a0) for value in winner_a[before[-1]:]),
               max(abs(value - s0) for value in sink[before[-1]:]))
    return deviation <= hold, deviation, peak


def kick_point(bench, corner, current, folder):
    output = run_stepped(folder, "kick.sp", kick_deck(bench, corner, current))
    operating_point(output, bench, corner["vdd"])
    rows = read_columns(Path(folder) / "kick.txt", 3)
    held, deviation, peak = kick_verdict([row[0] for row in rows], [row[1] for row in rows],
                                         [row[2] for row in rows], KICK_AT_S)
    return {"kick_held": held, "kick_end_v": deviation, "kick_peak_v": peak}


def table(candidate, corner_names, modes=MODES, currents=LOOP_CURRENTS, kick=True, jobs=3, tag=None):
    known = corners()
    folder = BUILD / (tag or candidate.name)
    cases = [(name, mode, current) for name in corner_names for mode in modes for current in currents]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        loops = {case: pool.submit(loop_point, Bench(candidate, case[1], inputs(case[2])), known[case[0]],
                                   folder / f"{case[0]}_{case[1]}_{case[2]:.0e}")
                 for case in cases}
        kicks = {case: pool.submit(kick_point, Bench(candidate, case[1], inputs(case[2])), known[case[0]], case[2],
                                   folder / f"{case[0]}_{case[1]}_{case[2]:.0e}_kick")
                 for case in cases if kick and any(math.isclose(case[2], point) for point in KICK_POINTS[case[1]])}
        rows = []
        for case in cases:
            row = dict(corner=case[0], mode=case[1], current=case[2], **loops[case].result())
            if case in kicks:
                row.update(kicks[case].result())
            rows.append(row)
    return rows


COLUMNS = ("corner", "mode", "current_a", "phase_margin_deg", "unity_hz", "dc_gain", "kick_held", "kick_end_mv",
           "kick_peak_mv", "sink_v", "winner_a_v", "loser_a_v", "winner_d_v", "supply_ua", "ms_gm", "ms_id", "ms_cdg",
           "ms_cgg", "mf_gm", "mf_gmbs", "mf_cgg", "ca_cgg")


def number(value, form):
    return "" if value is None else format(value, form)


def csv_row(row):
    kick = ("", "", "")
    if "kick_held" in row:
        kick = ("yes" if row["kick_held"] else "no", f"{1e3 * row['kick_end_v']:.3f}", f"{1e3 * row['kick_peak_v']:.3f}")
    values = [row["corner"], row["mode"], f"{row['current']:.1e}", number(row["phase_margin_deg"], ".1f"),
              number(row["unity_hz"], ".4g"), f"{row['dc_gain']:.4g}", *kick, f"{row['sink_v']:.4f}",
              f"{row['winner_a_v']:.4f}", f"{row['loser_a_v']:.4f}", f"{row['winner_d_v']:.4f}",
              f"{1e6 * row['supply_a']:.3f}"]
    values += [number(row.get(name), ".4g") for name in COLUMNS[COLUMNS.index("ms_gm"):]]
    return ",".join(values)


def write_csv(rows, path, candidate):
    lines = [f"{BANNER} for {candidate.name}: {candidate.label()}", ",".join(COLUMNS)]
    Path(path).write_text("\n".join(lines + [csv_row(row) for row in rows]) + "\n")


def candidate_named(name):
    from analysis.wta_study import CANDIDATES, CHOSEN
    if name == "chosen":
        name = CHOSEN
    found = [candidate for candidate in CANDIDATES if candidate.name == name]
    if not found:
        raise SystemExit(f"wta_loop: no candidate {name!r} in the sizing study")
    return found[0]


def verdict(rows):
    """Problems of a loop table: margins below the limit and kicks that did not hold."""
    found = []
    for row in rows:
        point = f"{row['corner']} {row['mode']} {row['current'] * 1e9:g} nA"
        if row["phase_margin_deg"] is not None and row["phase_margin_deg"] < PHASE_MARGIN_MIN_DEG:
            found.append(f"{point}: {row['phase_margin_deg']:.1f} degrees")
        if "kick_held" in row and not row["kick_held"]:
            found.append(f"{point}: kick not held ({1e3 * row['kick_end_v']:.1f} mV at the end)")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and kick test of the WTA element on its group net")
    parser.add_argument("--candidate", default=DRAWN.name,
                        help="drawn (the extracted cell), chosen or a name in the sizing study")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--modes", nargs="*", default=list(MODES))
    parser.add_argument("--currents", nargs="*", type=float)
    parser.add_argument("--no-kick", action="store_true")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--csv", type=Path)
    args = parser.parse_args(argv)
    candidate = DRAWN if args.candidate == DRAWN.name else candidate_named(args.candidate)
    names = args.corners or list(corners())
    rows = table(candidate, names, args.modes, args.currents or LOOP_CURRENTS, kick=not args.no_kick, jobs=args.jobs)
    print(f"{'corner':8} {'mode':9} {'input':>7} {'margin':>7} {'unity':>10} {'kick':>5} {'sink':>6} {'a':>6}")
    for row in rows:
        kick = ("held" if row["kick_held"] else "lost") if "kick_held" in row else "--"
        margin = "none" if row["phase_margin_deg"] is None else f"{row['phase_margin_deg']:.1f}d"
        unity = "--" if row["unity_hz"] is None else f"{row['unity_hz']:.4g}Hz"
        print(f"{row['corner']:8} {row['mode']:9} {row['current'] * 1e9:6.1f}n {margin:>7} {unity:>10} {kick:>5} "
              f"{row['sink_v']:6.3f} {row['winner_a_v']:6.3f}")
    worst = least(rows)
    print(f"phase_margin_min_deg = {worst['phase_margin_deg']:.1f}" if worst else "no unity crossing")
    if args.csv:
        write_csv(rows, args.csv, candidate)
    found = verdict(rows)
    if found:
        sys.exit(f"wta_loop: {candidate.name}: " + "; ".join(found[:6]) + (f" and {len(found) - 6} more" if len(found) > 6 else ""))


if __name__ == "__main__":
    main()
