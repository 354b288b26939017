import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis.hand import plain_number, spice_lines
from analysis.kit import LEVELS, ROOT, SimulationError, combined, corners, figures, header, run_deck

NETLIST = ROOT / "build" / "extracted" / "bias_decap.spice"
LEF = ROOT / "build" / "lef" / "bias_decap.lef"
CSV = ROOT / "analysis" / "bias_decap.csv"
FOLDER = ROOT / "build" / "bias_decap"
BANNER = "# written by analysis/bias_decap.py"

MIM = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("vbn", "VSS")
VBN_V = 0.66
FREQUENCY_HZ = 100e3
FILTER_OHM = 100e3
NAMES = ("cap_f", "idc_a")

# the ac figure must be the device lines plus the wiring capacitors; more than this and the deck or netlist is off
MODEL_AGREEMENT = 0.01
LEAK_MAX_A = 1e-12

KIT_PARAMETER = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([^}]*)\}", re.M)
CORNER_SUM = re.compile(r"^([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)$")
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)

DECK = """* bias_decap small-signal capacitance at {corner}
{header}
.include {netlist}
vvbn vbn 0 dc {vbn} ac 1
x1 vbn 0 bias_decap

.control
op
let idc = -i(vvbn)
echo "idc_a = $&idc"
ac lin 1 {frequency} {frequency}
let cap = -imag(i(vvbn)) / (2 * pi * {frequency})
echo "cap_f = $&cap"
.endc
.end
"""

COLUMNS = ("corner", "cap_pf", "device_pf", "wiring_ff", "device_lines", "ff_per_um2", "tau_ns", "corner_khz", "idc_a")


# netlist and kit readers

def subckt_body(text, name="bias_decap"):
    lines = spice_lines(text)
    start = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt") and line.split()[1:2] == [name]]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subckt {name}, expected one")
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[start[0]].split()[2:], body
        body.append(line)
    raise ValueError(f"subckt {name} has no .ends")


def parameters(tokens, what):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise ValueError(f"{what}: {token!r} is not a parameter")
        key, value = token.split("=", 1)
        values[key.lower()] = value
    return values


def devices(text):
    ports, body = subckt_body(text)
    if tuple(ports) != PORTS:
        raise ValueError(f"bias_decap has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    found = []
    for line in body:
        tokens = line.split()
        if len(tokens) < 4 or tokens[3].lower() != MIM:
            continue
        name, top, bottom = tokens[:3]
        if (top, bottom) != PORTS:
            raise ValueError(f"{name} joins {top} and {bottom}; its top plate must be vbn and its bottom VSS")
        values = parameters(tokens[4:], name)
        for key in ("w", "l"):
            if key not in values:
                raise ValueError(f"{name} has no {key}")
        multiplier = values.get("m", values.get("mult", "1"))
        found.append({"name": name, "w": plain_number(values["w"], f"{name} w"),
                      "l": plain_number(values["l"], f"{name} l"), "m": plain_number(multiplier, f"{name} m")})
    if not found:
        raise ValueError(f"no {MIM} in bias_decap")
    return found


def wiring(text):
    """Capacitors of the extraction between vbn and VSS, in farads."""
    _, body = subckt_body(text)
    total = 0.0
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) < 4:
            raise ValueError(f"capacitor line {line!r} is short")
        if set(tokens[1:3]) == set(PORTS):
            total += plain_number(tokens[3], tokens[0])
    return total


def kit_mim(text):
    """Capacitance per area (F/um2) and edge growth (um) of cap_mim_m3_1, as the kit writes them."""
    found = {}
    for name, expression in KIT_PARAMETER.findall(text):
        match = CORNER_SUM.match(expression.strip())
        if not match:
            raise ValueError(f"{name} = {{{expression}}} is not a number plus corner_factor times a number")
        found[name] = float(match[1]) + float(match[2])
    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the kit's parameters")
    # the model takes w and l in um, ca per um2 and dw in metres
    area, growth = found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6
    for what, value in (("capacitance per area", area), ("edge growth", growth)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} {value} must be positive and finite")
    return area, growth


def kit_file(corner):
    return combined() / "continuous" / f"parameters_cap_{LEVELS[corner.get('cap')]}.spice"


def cell_area(text):
    match = LEF_SIZE.search(text)
    if not match:
        raise ValueError("the LEF gives no SIZE")
    return plain_number(match[1], "LEF width") * plain_number(match[2], "LEF height")


# figures

def device_capacitance(found, area, growth):
    # the kit's model: ca (w + dw) (l + dw)
    return sum(area * (device["w"] + growth) * (device["l"] + growth) * device["m"] for device in found)


def device_summary(found):
    sizes = {}
    for device in found:
        key = (device["w"], device["l"])
        sizes[key] = sizes.get(key, 0) + device["m"]
    return "; ".join(f"{count:g} x {w:g}/{l:g}" for (w, l), count in sorted(sizes.items()))


def filter_figures(capacitance, resistance=FILTER_OHM):
    tau = resistance * capacitance
    return tau, 1 / (2 * math.pi * tau)


def least(rows, key="cap_pf"):
    if not rows:
        raise ValueError("no rows to choose from")
    for row in rows:
        if not math.isfinite(row[key]):
            raise ValueError(f"{row['corner']}: {key} is {row[key]}")
    return min(rows, key=lambda row: row[key])


def problems(row):
    found = []
    expected = row["device_pf"] + row["wiring_ff"] / 1000
    if abs(row["cap_pf"] - expected) > MODEL_AGREEMENT * expected:
        found.append(f"{row['corner']}: ac gives {row['cap_pf']:.4f} pF where the netlist holds {expected:.4f} pF")
    if abs(row["idc_a"]) > LEAK_MAX_A:
        found.append(f"{row['corner']}: {row['idc_a']:.3g} A flows from vbn at dc")
    return found


# simulation

def deck(corner, netlist):
    return DECK.format(corner=corner["name"], header="\n".join(header(corner, "bias_decap")[1:]),
                       netlist=Path(netlist).resolve(), vbn=VBN_V, frequency=FREQUENCY_HZ)


def simulate(corner, netlist, folder=FOLDER):
    text = run_deck(Path(folder) / corner["name"], "cap.sp", deck(corner, netlist))
    values = figures(text, NAMES)
    if values["cap_f"] <= 0:
        raise SimulationError(f"{corner['name']}: capacitance {values['cap_f']} F is not positive")
    return values


def row(corner, values, found, wiring_f, area_um2):
    area, growth = kit_mim(kit_file(corner).read_text())
    capacitance = values["cap_f"]
    tau, corner_hz = filter_figures(capacitance)
    return {"corner": corner["name"], "cap_pf": capacitance * 1e12,
            "device_pf": device_capacitance(found, area, growth) * 1e12, "wiring_ff": wiring_f * 1e15,
            "device_lines": device_summary(found), "ff_per_um2": capacitance * 1e15 / area_um2,
            "tau_ns": tau * 1e9, "corner_khz": corner_hz / 1e3, "idc_a": values["idc_a"] or 0.0}


def table(rows):
    formats = {"cap_pf": "{:.4f}", "device_pf": "{:.4f}", "wiring_ff": "{:.1f}", "device_lines": '"{}"',
               "ff_per_um2": "{:.3f}", "tau_ns": "{:.1f}", "corner_khz": "{:.1f}", "idc_a": "{:.3g}"}
    lines = [BANNER, ",".join(COLUMNS)]
    for entry in rows:
        lines.append(",".join(formats.get(column, "{}").format(entry[column]) for column in COLUMNS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--csv", type=Path, default=CSV)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    for path, maker in ((args.netlist, "signoff extract"), (args.lef, "make layout")):
        if not path.is_file():
            sys.exit(f"bias_decap: {path} is missing ({maker} writes it)")

    text = args.netlist.read_text()
    found = devices(text)
    wiring_f = wiring(text)
    area_um2 = cell_area(args.lef.read_text())
    table_corners = corners()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: simulate(table_corners[name], args.netlist), table_corners))
    rows = [row(table_corners[name], values, found, wiring_f, area_um2) for name, values in zip(table_corners, results)]

    output = table(rows)
    args.csv.write_text(output)
    print(output, end="")
    weakest = least(rows)
    print(f"least capacitance {weakest['cap_pf']:.3f} pF at {weakest['corner']}: "
          f"{weakest['tau_ns']:.0f} ns and {weakest['corner_khz']:.0f} kHz with {FILTER_OHM / 1e3:g} kOhm")
    found_problems = [problem for entry in rows for problem in problems(entry)]
    if found_problems:
        sys.exit("bias_decap: " + "; ".join(found_problems))


if __name__ == "__main__":
    main()
