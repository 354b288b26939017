import argparse
import ast
import csv
import io
import math
import operator
import re
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from analysis import kit

ROOT = kit.ROOT
NETLIST = ROOT / "build" / "extracted" / "output_load.spice"
TABLE = ROOT / "analysis" / "output_load.csv"
FOLDER = ROOT / "build" / "output_load"
BANNER = "# written by analysis/output_load.py"

VDD = 1.8
SINK_CURRENT = 1.5e-6
LEAKAGE = 1e-9
STARVE = 0.1e-6
LOAD_V = 1.5
BIT_LOAD = 10e-12
RAMP = 200e-6
RISE_AT = 20e-6
FALL_AT = 40e-6
STEP = 10e-9
BAND = 0.1
RAIL_FRACTION = 0.1
REST_GUARD = 0.5e-6

LOAD_MIN_MOHM = 1.0
WINNER_MIN_V = 1.5
LOSER_MAX_V = 0.3
LOSER_TYPICAL_MAX_V = 0.01
THRESHOLD_MIN_V = 0.3
THRESHOLD_MAX_V = 1.2
BUFFER_MAX_UA = 0.1
EDGE_MAX_US = 1.0

RESISTOR = "sky130_fd_pr__res_xhigh_po"
STRIP = RESISTOR + "_0p35"
BODY_MODEL = "resbody"
HEAD_MODEL = "reshead"
BODY_VALUE = "rbody"
MODEL_FILE = Path("continuous") / "models_resistors.spice"
WRAPPER_FILE = Path("rescap") / "sky130_fd_pr__model__res.model.spice"
PARAMETER_FILES = re.compile(r"^(parameters_\w+|models_global)\.spice$")
BODY_AGREEMENT = 0.02

OP_NAMES = ("load_ohm", "load_tc_ohm", "winner_out_v", "winner_tc_v", "winner_d_v", "winner_vdd_a", "loser_out_v",
            "loser_vdd_a")
SWEEP_COLUMNS = ("time", "out", "y", "bit", "current")
EDGE_COLUMNS = ("time", "out", "bit")
FIELDS = ("corner", "load_mohm", "load_tc_mohm", "winner_out_v", "winner_tc_v", "winner_d_v", "loser_out_v",
          "winner_vdd_ua", "loser_vdd_ua", "vh_v", "vl_v", "buffer_ua", "buffer_peak_ua", "switch_us", "bit_rise_us",
          "bit_fall_us")

DECK = """
.include {netlist}
* gear integration: trapezoidal rings on y after each switch and shows as supply current
.option method=gear

* starving biases: pfet_01v8 0.42/4 diodes fed with 0.1 uA from a supply of their own, one for the
* operating points and one for each transient, so that the edges do not kick the sweep's bias
vbias vb 0 {vdd}
ibias vsp 0 dc {starve}
xbias vsp vsp vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=4
ibiass vsps 0 dc {starve}
xbiass vsps vsps vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=4
ibiase vspe 0 dc {starve}
xbiase vspe vspe vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=4
vddd vddd 0 {vdd}

* load: out forced to {load_v} V with VDD and d at the same level, so the mirror carries nothing
vload vl 0 {load_v}
vforce outl 0 {load_v}
xload vl outl bitl vsp vl 0 vddd 0 output_load

* winner and loser: d sinks the element's current
vwin vw 0 {vdd}
iwin dw 0 dc {sink}
xwin dw outw bitw vsp vw 0 vddd 0 output_load

* winner on the temperature-corrected load: the conductance across out is set after the first op
* so that the load equals the simulated one with the body's temperature coefficients applied
vwint vwt 0 {vdd}
iwint dwt 0 dc {sink}
xwint dwt outwt bitwt vsp vwt 0 vddd 0 output_load
gtc outwt 0 outwt 0 0
vlose vo 0 {vdd}
ilose do 0 dc {leakage}
xlose do outo bito vsp vo 0 vddd 0 output_load

* sweep: out ramped up and down with d on VDD and bit unloaded, both buffer supplies measured;
* a copy with its starving bias on VDD carries the mirror's off-state leakage, which is subtracted
vsweep vs 0 {vdd}
vsweepd vsd 0 {vdd}
vramp outs 0 pwl(0 0 {ramp} {vdd} {ramp2} 0)
xsweep vs outs bits vsps vs 0 vsd 0 output_load
vreference vr 0 {vdd}
xreference vr outs bitr vr vr 0 vddd 0 output_load

* edges: out stepped up and down, bit into the pad load
vedge ve 0 {vdd}
vstep oute 0 pwl(0 0 {rise_at} 0 {rise_end} {vdd} {fall_at} {vdd} {fall_end} 0)
xedge ve oute bite vspe ve 0 vddd 0 output_load
cedge bite 0 {bit_load}

.control
op
let load_ohm = {load_v} / (-i(vforce))
echo "load_ohm = $&load_ohm"
echo "winner_out_v = $&v(outw)"
echo "winner_d_v = $&v(dw)"
let winner_vdd_a = -i(vwin)
echo "winner_vdd_a = $&winner_vdd_a"
echo "loser_out_v = $&v(outo)"
let loser_vdd_a = -i(vlose)
echo "loser_vdd_a = $&loser_vdd_a"
let load_tc_ohm = (load_ohm - {heads}) * {body_factor} + {heads}
echo "load_tc_ohm = $&load_tc_ohm"
let conductance = 1 / load_tc_ohm - 1 / load_ohm
alter gtc gain = $&conductance
op
echo "winner_tc_v = $&v(outwt)"
tran 5n {stop} 0 100n
let current = -i(vsweep) - i(vsweepd) + i(vreference)
wrdata sweep.txt v(outs) v(xsweep.y) v(bits) current
wrdata edge.txt v(oute) v(bite)
.endc
.end
"""


def deck(corner, netlist, terms):
    body = DECK.format(netlist=Path(netlist).resolve(), vdd=VDD, starve=STARVE, load_v=LOAD_V, sink=SINK_CURRENT,
                       leakage=LEAKAGE, ramp=RAMP, ramp2=2 * RAMP, bit_load=BIT_LOAD, rise_at=RISE_AT,
                       rise_end=RISE_AT + STEP, fall_at=FALL_AT, fall_end=FALL_AT + STEP, stop=2 * RAMP,
                       heads=f"{terms['head_ohm'] * terms['head_factor']:.6g}",
                       body_factor=f"{terms['body_factor']:.9g}")
    return "\n".join(kit.header(corner, "output_load characterisation")) + "\n" + body


# the kit's res_xhigh_po model

class ModelError(ValueError):
    pass


def statements(text):
    """SPICE statements with continuation lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ModelError(f"continuation line {line!r} with nothing to continue")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*")


def assignments(text):
    """The name = value pairs of a statement; each value runs up to the next name."""
    found = list(ASSIGNMENT.finditer(text))
    pairs = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        pairs[match[1].lower()] = text[match.end():end].strip()
    return pairs


def leading(text):
    """The words of a statement before its first assignment."""
    match = ASSIGNMENT.search(text)
    return (text[:match.start()] if match else text).split()


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log,
             # random draws at their mean, as the kit multiplies them by a monte carlo switch set to 0
             "agauss": lambda mean, *spread: mean, "gauss": lambda mean, *spread: mean}


class Scope:
    """SPICE parameters evaluated on demand, falling back on an outer scope."""

    def __init__(self, expressions, outer=None):
        self.expressions = {name.lower(): value for name, value in expressions.items()}
        self.outer = outer
        self.values = {}
        self.pending = set()

    def __getitem__(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.outer is None:
                raise ModelError(f"{name} is not defined in the kit's model files")
            return self.outer[name]
        if name in self.pending:
            raise ModelError(f"{name} depends on itself")
        self.pending.add(name)
        try:
            value = self.evaluate(self.expressions[name], name)
        finally:
            self.pending.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, text, what):
        if isinstance(text, (int, float)):
            return float(text)
        source = text.replace("{", "(").replace("}", ")").replace("'", " ").strip()
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise ModelError(f"{what} = {text!r} can't be read") from None
        try:
            value = self.walk(tree.body, what, text)
        except (ArithmeticError, TypeError) as error:
            raise ModelError(f"{what} = {text!r} can't be evaluated: {error}") from None
        if not math.isfinite(value):
            raise ModelError(f"{what} = {text!r} is not finite")
        return value

    def walk(self, node, what, text):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.walk(node.operand, what, text)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.walk(node.left, what, text), self.walk(node.right, what, text))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*(self.walk(arg, what, text) for arg in node.args)))
        raise ModelError(f"{what} = {text!r} holds {ast.dump(node)[:40]}, which is not read here")


def read_statements(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return statements(path.read_text())


def subcircuit(found, name, path):
    """The header parameters and the statements of one .subckt."""
    for index, statement in enumerate(found):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            for end in range(index + 1, len(found)):
                if found[end].split()[0].lower() == ".ends":
                    return assignments(statement), found[index + 1:end]
            raise ModelError(f"{path}: .subckt {name} has no .ends")
    raise ModelError(f"{path} holds no .subckt {name}")


def global_scope(corner):
    """The parameters that a corner's header sets and reads from the kit's parameter files."""
    expressions = {}
    for line in kit.model_lines(corner):
        words = line.split(None, 1)
        if words[0].lower() == ".param":
            expressions.update(assignments(words[1]))
        elif words[0].lower() == ".include" and PARAMETER_FILES.match(Path(words[1].strip('"')).name):
            for statement in read_statements(words[1].strip('"')):
                head = statement.split(None, 1)
                if head[0].lower() == ".param" and len(head) > 1:
                    expressions.update(assignments(head[1]))
    return Scope(expressions)


def resistor_scope(corner, length):
    """The scope inside one res_xhigh_po_0p35 strip of a given length, and the strip's models and elements."""
    base = kit.combined()
    outer = global_scope(corner)

    wrapper_path = base / WRAPPER_FILE
    defaults, inside = subcircuit(read_statements(wrapper_path), STRIP, wrapper_path)
    wrapper = Scope({**defaults, "l": float(length)}, outer)
    instance = None
    for statement in inside:
        words = leading(statement)
        if words and words[0].lower().startswith("x") and words[-1].lower() == RESISTOR:
            instance = {name: wrapper.evaluate(value, f"{STRIP} {name}")
                        for name, value in assignments(statement).items()}
    if instance is None:
        raise ModelError(f"{wrapper_path}: {STRIP} does not instantiate {RESISTOR}")

    model_path = base / MODEL_FILE
    defaults, inside = subcircuit(read_statements(model_path), RESISTOR, model_path)
    expressions = {**defaults, **instance}
    models = {}
    elements = []
    for statement in inside:
        words = leading(statement)
        keyword = words[0].lower()
        if keyword == ".param":
            expressions.update(assignments(statement.split(None, 1)[1]))
        elif keyword == ".model" and len(words) >= 2:
            models[words[1].lower()] = assignments(statement)
        elif keyword.startswith("r") and len(words) >= 4:
            elements.append((words[3].lower(), assignments(statement)))
    return Scope(expressions, outer), models, elements


def coefficients(scope, models, name):
    """tc1, tc2 and tnom of one of the model's .model cards."""
    if name not in models:
        raise ModelError(f"the kit's {RESISTOR} has no .model {name}")
    card = models[name]
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in card]
    if missing:
        raise ModelError(f"the kit's .model {name} gives no {', '.join(missing)}")
    return {key: scope.evaluate(card[key], f"{name} {key}") for key in ("tc1", "tc2", "tnom")}


def temperature_factor(card, temp):
    rise = temp - card["tnom"]
    return 1 + card["tc1"] * rise + card["tc2"] * rise * rise


def load_terms(lengths, corner):
    """Body and heads of the strips at the model's tnom from the kit's equations, with their
    temperature factors at the corner."""
    if not lengths:
        raise ModelError("no res_xhigh_po strip to correct")
    body = head = 0.0
    for length, count in Counter(lengths).items():
        scope, models, elements = resistor_scope(corner, length)
        heads = [values for model, values in elements if model == HEAD_MODEL]
        if not heads or not any(model == BODY_MODEL for model, _ in elements):
            raise ModelError(f"the kit's {RESISTOR} has no {BODY_MODEL} body or no {HEAD_MODEL} heads")
        if any("r" not in values for values in heads):
            raise ModelError(f"a {HEAD_MODEL} head of the kit's {RESISTOR} gives no r")
        body += count * scope[BODY_VALUE]
        head += count * sum(scope.evaluate(values["r"], f"{HEAD_MODEL} r") for values in heads)
    body_card = coefficients(scope, models, BODY_MODEL)
    head_card = coefficients(scope, models, HEAD_MODEL)
    return {"body_ohm": body, "head_ohm": head, "body_tc1": body_card["tc1"], "body_tc2": body_card["tc2"],
            "body_factor": temperature_factor(body_card, corner["temp"]),
            "head_factor": temperature_factor(head_card, corner["temp"])}


def corrected_load(simulated_ohm, terms):
    """The simulated load with the body's temperature coefficients applied.

    ngspice applies the heads' coefficients and drops the body's, because the body is a
    voltage-dependent expression, so the simulated load holds the heads at temperature and the
    body at tnom."""
    heads = terms["head_ohm"] * terms["head_factor"]
    body = simulated_ohm - heads
    if abs(body / terms["body_ohm"] - 1) > BODY_AGREEMENT:
        raise ModelError(f"the simulated body {body:.6g} ohm is not the kit's {terms['body_ohm']:.6g} ohm "
                         f"for these strips")
    return body * terms["body_factor"] + heads


def strip_lengths(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lengths = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 4 and words[0][:1].lower() == "x" and words[4].lower() == STRIP:
            values = assignments(" ".join(words[5:]))
            try:
                lengths.append(float(values["l"]))
            except (KeyError, ValueError):
                raise ModelError(f"{path}: {words[0]} gives no readable l") from None
    if not lengths:
        raise ModelError(f"{path} holds no {STRIP}")
    return lengths


def read_wave(path, columns):
    """A wrdata table: every second column is the time of the one after it, and only the first time is kept."""
    path = Path(path)
    if not path.is_file():
        raise kit.SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise kit.SimulationError(f"{path} is not a number table: {error}") from None
    width = 2 * (len(columns) - 1)
    if data.shape[0] < 2 or data.shape[1] != width:
        raise kit.SimulationError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                                  f"expected {width} columns")
    if not np.all(np.isfinite(data)):
        raise kit.SimulationError(f"{path} holds a non-finite value")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns[1:]):
        table[name] = data[:, 2 * index + 1]
    return table


def crossing(time, signal, level, rising, after=0.0):
    """Time of the first crossing of level in one sense after a time, interpolated."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    above = signal >= level
    for index in range(1, len(signal)):
        if time[index] <= after:
            continue
        if (rising and above[index] and not above[index - 1]) or (not rising and above[index - 1] and not above[index]):
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ValueError(f"the signal never {'rises' if rising else 'falls'} through {level}")


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment} lies outside the run")
    return float(np.interp(moment, time, signal))


def thresholds(wave, vdd=VDD):
    """Switching points: out where y crosses half the supply, on the way up and on the way down."""
    half = vdd / 2
    up = crossing(wave["time"], wave["y"], half, rising=False)
    down = crossing(wave["time"], wave["y"], half, rising=True, after=up)
    return value_at(wave["time"], wave["out"], up), value_at(wave["time"], wave["out"], down)


def near_rail(y, vdd=VDD, fraction=RAIL_FRACTION):
    y = np.asarray(y)
    return (y >= (1 - fraction) * vdd) | (y <= fraction * vdd)


def rest_mask(time, y, vdd=VDD, fraction=RAIL_FRACTION, guard=REST_GUARD):
    """Samples with y near a rail and no transition within the guard time before them."""
    near = near_rail(y, vdd, fraction)
    mask = near.copy()
    last_transition = -math.inf
    for index, moment in enumerate(np.asarray(time)):
        if not near[index]:
            last_transition = moment
        elif moment - last_transition < guard:
            mask[index] = False
    return mask


def buffer_current(wave, vdd=VDD):
    """Largest supply current while y rests near a rail, and the largest over the whole sweep."""
    mask = rest_mask(wave["time"], wave["y"], vdd)
    if not mask.any():
        raise ValueError("y never rests near a rail")
    current = np.asarray(wave["current"])
    return float(current[mask].max()), float(current.max())


def switch_time(wave, vdd=VDD, fraction=RAIL_FRACTION):
    """Longest time that y spends between the rail bands in one transition."""
    time = np.asarray(wave["time"])
    inside = ~near_rail(wave["y"], vdd, fraction)
    longest = 0.0
    start = None
    for index, flag in enumerate(inside):
        if flag and start is None:
            start = time[index - 1] if index else time[0]
        elif not flag and start is not None:
            longest = max(longest, time[index] - start)
            start = None
    if start is not None:
        raise ValueError("y ends the sweep between the rails")
    return longest


def settle_time(time, bit, start, final, band=BAND):
    """Time from start until bit enters the band around its final level for good."""
    time = np.asarray(time)
    bit = np.asarray(bit)
    after = time >= start
    if not after.any():
        raise ValueError("the run ends before the edge")
    outside = after & (np.abs(bit - final) > band)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise ValueError(f"bit never settles within {band} V of {final} V")
    return float(time[last + 1] - start)


def edges(wave, vdd=VDD):
    """Rise and fall of bit, each from the moment out crosses half the supply."""
    time = wave["time"]
    rise_start = crossing(time, wave["out"], vdd / 2, rising=True)
    fall_start = crossing(time, wave["out"], vdd / 2, rising=False, after=rise_start)
    rise_window = np.asarray(time) < fall_start
    rise = settle_time(np.asarray(time)[rise_window], np.asarray(wave["bit"])[rise_window], rise_start, vdd)
    fall = settle_time(time, wave["bit"], fall_start, 0.0)
    return rise, fall


def characterise(values, sweep, edge):
    vh, vl = thresholds(sweep)
    static, peak = buffer_current(sweep)
    rise, fall = edges(edge)
    return {
        "load_mohm": values["load_ohm"] / 1e6,
        "load_tc_mohm": values["load_tc_ohm"] / 1e6,
        "winner_out_v": values["winner_out_v"],
        "winner_tc_v": values["winner_tc_v"],
        "winner_d_v": values["winner_d_v"],
        "loser_out_v": values["loser_out_v"],
        "winner_vdd_ua": values["winner_vdd_a"] * 1e6,
        "loser_vdd_ua": values["loser_vdd_a"] * 1e6,
        "vh_v": vh,
        "vl_v": vl,
        "buffer_ua": static * 1e6,
        "buffer_peak_ua": peak * 1e6,
        "switch_us": switch_time(sweep) * 1e6,
        "bit_rise_us": rise * 1e6,
        "bit_fall_us": fall * 1e6,
    }


def problems(row):
    found = []
    for name in FIELDS[1:]:
        value = row.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a number")
    for name, what in (("load_mohm", "load"), ("load_tc_mohm", "load with the body's temperature coefficients")):
        if row[name] < LOAD_MIN_MOHM:
            found.append(f"{what} {row[name]:.3f} MOhm, below {LOAD_MIN_MOHM}")
    for name, what in (("winner_out_v", "winner out"), ("winner_tc_v", "winner out on the corrected load")):
        if row[name] < WINNER_MIN_V:
            found.append(f"{what} {row[name]:.3f} V, below {WINNER_MIN_V}")
    loser_max = LOSER_TYPICAL_MAX_V if row["corner"] == "tt" else LOSER_MAX_V
    if row["loser_out_v"] > loser_max:
        found.append(f"loser out {row['loser_out_v'] * 1e3:.2f} mV, above {loser_max * 1e3:.0f} mV")
    for name in ("vh_v", "vl_v"):
        if not THRESHOLD_MIN_V <= row[name] <= THRESHOLD_MAX_V:
            found.append(f"{name} {row[name]:.3f} V, outside {THRESHOLD_MIN_V} V to {THRESHOLD_MAX_V} V")
    if row["vh_v"] <= row["vl_v"]:
        found.append(f"no hysteresis: vh {row['vh_v']:.3f} V, vl {row['vl_v']:.3f} V")
    if row["buffer_ua"] > BUFFER_MAX_UA:
        found.append(f"buffer {row['buffer_ua']:.3f} uA at rest, above {BUFFER_MAX_UA}")
    for name in ("bit_rise_us", "bit_fall_us"):
        if row[name] > EDGE_MAX_US:
            found.append(f"{name} {row[name]:.3f} us, above {EDGE_MAX_US}")
    return found


def worst(rows, name, largest):
    """The corner and value of the largest (or least) figure over the rows."""
    if not rows:
        raise ValueError("no rows")
    values = []
    for row in rows:
        value = row[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{row.get('corner')}: {name} is {value!r}")
        values.append((value, row["corner"]))
    value, corner = max(values) if largest else min(values)
    return corner, value


def simulate(corner, netlist, folder):
    folder = Path(folder) / corner["name"]
    for name in ("sweep.txt", "edge.txt"):
        (folder / name).unlink(missing_ok=True)
    terms = load_terms(strip_lengths(netlist), corner)
    text = kit.run_deck(folder, "output_load.sp", deck(corner, netlist, terms))
    values = kit.figures(text, OP_NAMES)
    expected = corrected_load(values["load_ohm"], terms)
    if abs(values["load_tc_ohm"] / expected - 1) > 1e-4:
        raise kit.SimulationError(f"the deck corrected the load to {values['load_tc_ohm']:.6g} ohm, "
                                  f"not {expected:.6g} ohm")
    sweep = read_wave(folder / "sweep.txt", SWEEP_COLUMNS)
    edge = read_wave(folder / "edge.txt", EDGE_COLUMNS)
    row = {"corner": corner["name"]}
    row.update(characterise(values, sweep, edge))
    return row


def write_table(rows, path=TABLE):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: (f"{row[name]:.4g}" if name != "corner" else row[name]) for name in FIELDS})
    text = BANNER + "\n" + buffer.getvalue()
    Path(path).write_text(text)
    return text


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != BANNER:
        raise ValueError(f"{path} does not start with {BANNER!r}")
    rows = []
    for record in csv.DictReader(lines[1:]):
        row = {"corner": record["corner"]}
        for name in FIELDS[1:]:
            try:
                row[name] = float(record[name])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {record['corner']} {name} is {record.get(name)!r}") from None
            if not math.isfinite(row[name]):
                raise ValueError(f"{path}: {record['corner']} {name} is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--csv", default=str(TABLE))
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        sys.exit(f"output_load: {netlist} is missing (make extracted writes it)")
    table = kit.corners()
    names = args.corners or list(table)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda name: simulate(table[name], netlist, FOLDER), names))
    print(write_table(rows, args.csv), end="")
    corner, value = worst(rows, "load_mohm", largest=False)
    print(f"least load {value:.3f} MOhm at {corner}")
    corner, value = worst(rows, "load_tc_mohm", largest=False)
    print(f"least load with the body's temperature coefficients {value:.3f} MOhm at {corner}")
    corner, value = worst(rows, "buffer_ua", largest=True)
    print(f"largest buffer current at rest {value:.3f} uA at {corner}")
    found = [f"{row['corner']}: {problem}" for row in rows for problem in problems(row)]
    if found:
        sys.exit("output_load: " + "; ".join(found))


if __name__ == "__main__":
    main()
