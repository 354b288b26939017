#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import kit
from analysis.mirror import read_subckt
from analysis.mismatch import Evaluator, MismatchError, ParameterSet, logical_lines, parse_assignments, read_top_params

ROOT = kit.ROOT
BUILD = ROOT / "build" / "photodiode"
NETLIST = ROOT / "build" / "extracted" / "photodiode.spice"
LAYOUT = ROOT / "build" / "mag" / "photodiode.mag"
CSV = ROOT / "analysis" / "photodiode.csv"
BANNER = "# written by analysis/photodiode.py"

CELL = "photodiode"
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2dn"
PORTS = ("pd", "VSS")

# pd range behind the cascode, and its nominal bias
BIASES = (0.2, 0.35, 0.5)
DARK_BIAS = 0.35
DARK_TEMPS = (27, 125)
AC_HZ = 1e6

# the header's gmin sits across every junction and is taken off the reverse current
GMIN = 1e-15

# the model's own perimeter when an instance gives none, as magic's extraction does
MODEL_PERIM_UM = 1.0

# magic's internal unit under magscale 1 2
MAG_UNIT_UM = 0.005

# photo region heights of the study, at the drawn width
STUDY_HEIGHTS = (5, 10, 15, 16, 20)
STUDY_CORNER = "tt"

# the extracted area must be the drawn one, since signoff's lvs does not compare it
AREA_TOLERANCE = 0.01

COLUMNS = ("case", "corner", "temp_c", "photo_h_um", "area_um2", "perim_um",
           "cap_0p2_ff", "cap_0p35_ff", "cap_0p5_ff", "dark_pa", "dark_27c_pa", "dark_125c_pa", "perim_share_125c")


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} = {text!r} is not finite")
    return value


# extracted netlist

def read_device(text, name=CELL):
    """The ps2dn junction of the cell, and the wiring capacitance from pd to VSS."""
    ports, body = read_subckt(text, name)
    if tuple(ports) != PORTS:
        raise ValueError(f"{name} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    devices = []
    wiring = 0.0
    for line in body:
        tokens = line.split()
        nodes = [token for token in tokens[1:] if "=" not in token]
        values = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if tokens[0][0] in "Xx" and MODEL in nodes:
            if nodes.index(MODEL) != 2:
                raise ValueError(f"{tokens[0]}: expected two terminals before {MODEL}")
            if "area" not in values:
                raise ValueError(f"{tokens[0]} has no area")
            area = number(values["area"], f"{tokens[0]} area")
            perim = number(values["perim"], f"{tokens[0]} perim") if "perim" in values else None
            if area <= 0 or (perim is not None and perim <= 0):
                raise ValueError(f"{tokens[0]} has area {area} and perim {perim}, which must be positive")
            devices.append(dict(name=tokens[0], anode=nodes[0], cathode=nodes[1], area=area, perim=perim))
        elif tokens[0][0] in "Cc":
            if sorted(nodes[:2]) != sorted(PORTS):
                raise ValueError(f"{tokens[0]} joins {' '.join(nodes[:2])}, not pd and VSS")
            wiring += number(nodes[2], f"{tokens[0]} value")
        else:
            raise ValueError(f"{name} holds an unexpected element {tokens[0]}")
    if len(devices) != 1:
        raise ValueError(f"{name} holds {len(devices)} {MODEL} devices, expected one")
    device = devices[0]
    if (device["anode"], device["cathode"]) != ("VSS", "pd"):
        raise ValueError(f"{device['name']} has anode {device['anode']} and cathode {device['cathode']}, "
                         f"expected VSS and pd")
    return dict(device, wiring=wiring)


def with_perimeter(text, perim, name=CELL, renamed="photodiode_drawn"):
    """The extracted subcircuit under a new name, its junction given the drawn perimeter."""
    ports, body = read_subckt(text, name)
    lines = [f".subckt {renamed} {' '.join(ports)}"]
    for line in body:
        tokens = line.split()
        if MODEL in tokens:
            tokens = [token for token in tokens if not token.startswith("perim=")] + [f"perim={perim:g}"]
        lines.append(" ".join(tokens))
    lines.append(f".ends {renamed}")
    return "\n".join(lines) + "\n"


# drawn layout

def read_photo(text):
    """Area and perimeter in um of the union of the photodiode rectangles in a .mag file."""
    lines = [line.strip() for line in text.splitlines()]
    if "magscale 1 2" not in lines:
        raise ValueError("the layout is not in magscale 1 2")
    rects = []
    inside = False
    for line in lines:
        if line.startswith("<<"):
            inside = line == "<< photodiode >>"
        elif inside and line.startswith("rect"):
            fields = line.split()
            if len(fields) != 5:
                raise ValueError(f"cannot read {line!r}")
            x1, y1, x2, y2 = (int(number(field, "rect corner")) for field in fields[1:])
            if x2 <= x1 or y2 <= y1:
                raise ValueError(f"empty photodiode rectangle {line!r}")
            rects.append((x1, y1, x2, y2))
    if not rects:
        raise ValueError("the layout holds no photodiode layer")

    # union on the grid of every edge, so that abutting or overlapping pieces count once
    xs = sorted({x for rect in rects for x in (rect[0], rect[2])})
    ys = sorted({y for rect in rects for y in (rect[1], rect[3])})
    filled = set()
    for x1, y1, x2, y2 in rects:
        for i in range(xs.index(x1), xs.index(x2)):
            for j in range(ys.index(y1), ys.index(y2)):
                filled.add((i, j))
    area = perimeter = 0
    for i, j in filled:
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        area += width * height
        perimeter += height * (((i - 1, j) not in filled) + ((i + 1, j) not in filled))
        perimeter += width * (((i, j - 1) not in filled) + ((i, j + 1) not in filled))
    xs_used = [xs[i] for i, _ in filled] + [xs[i + 1] for i, _ in filled]
    ys_used = [ys[j] for _, j in filled] + [ys[j + 1] for _, j in filled]
    return dict(area=area * MAG_UNIT_UM ** 2, perim=perimeter * MAG_UNIT_UM,
                width=(max(xs_used) - min(xs_used)) * MAG_UNIT_UM, height=(max(ys_used) - min(ys_used)) * MAG_UNIT_UM)


def area_problem(extracted, drawn, tolerance=AREA_TOLERANCE):
    if abs(extracted - drawn) > tolerance * drawn:
        return f"extracted area {extracted:g} um2 differs from the drawn {drawn:g} um2 by more than {tolerance:.0%}"
    return None


# simulation

def variant_lines(tag, subckt):
    lines = []
    for index, bias in enumerate(BIASES):
        lines += [f"x{tag}{index} k{tag}{index} 0 {subckt}", f"v{tag}{index} k{tag}{index} 0 dc {bias} ac 1"]
    return lines


def study_lines(width, height):
    tag = f"h{height:g}"
    area, perim = width * height, 2 * (width + height)
    lines = []
    for suffix, perimeter in (("", perim), ("a", 0)):
        for index, bias in enumerate(BIASES):
            node = f"k{tag}{suffix}{index}"
            lines += [f"x{tag}{suffix}{index} 0 {node} {MODEL} area={area:g} perim={perimeter:g}",
                      f"v{tag}{suffix}{index} {node} 0 dc {bias} ac 1"]
    return lines


def tags(study):
    found = ["extracted", "drawn"]
    if study:
        found += [f"h{height:g}{suffix}" for height in STUDY_HEIGHTS for suffix in ("", "a")]
    return found


def echo(name, expression):
    return [f"let value = {expression}", f'echo "{name} = $&value"']


def deck(corner, netlist_text, drawn_text, width, study):
    lines = kit.header(corner, "photodiode junction")
    if f".option gmin={GMIN:g}" not in lines:
        raise kit.SimulationError(f"the kit header no longer sets gmin to {GMIN:g}")
    lines += [netlist_text.strip(), drawn_text.strip()]
    lines += variant_lines("extracted", CELL) + variant_lines("drawn", "photodiode_drawn")
    if study:
        for height in STUDY_HEIGHTS:
            lines += study_lines(width, height)
    dark = BIASES.index(DARK_BIAS)
    lines += [".control", "op"]
    for tag in tags(study):
        lines += echo(f"{tag}_dark", f"-i(v{tag}{dark})")
    lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for tag in tags(study):
        for index, bias in enumerate(BIASES):
            lines += echo(f"{tag}_cap{index}", f"-imag(i(v{tag}{index})) / (2 * pi * {AC_HZ:g})")
    low, high = DARK_TEMPS
    lines.append(f"dc temp {low} {high} {high - low}")
    for tag in tags(study):
        lines += [f"let current = -i(v{tag}{dark})"]
        for position, temp in enumerate(DARK_TEMPS):
            lines += echo(f"{tag}_dark{temp}", f"current[{position}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def names(study):
    found = []
    for tag in tags(study):
        found += [f"{tag}_dark"] + [f"{tag}_cap{index}" for index in range(len(BIASES))]
        found += [f"{tag}_dark{temp}" for temp in DARK_TEMPS]
    return found


def leakage(current, bias=DARK_BIAS):
    return current - GMIN * bias


def row(case, corner, values, tag, area, perim, height, share=""):
    return dict(case=case, corner=corner["name"], temp_c=corner["temp"], photo_h_um=height, area_um2=area,
                perim_um=perim, **{f"cap_{str(bias).replace('.', 'p')}_ff": 1e15 * values[f"{tag}_cap{index}"]
                                   for index, bias in enumerate(BIASES)},
                dark_pa=1e12 * leakage(values[f"{tag}_dark"]),
                dark_27c_pa=1e12 * leakage(values[f"{tag}_dark27"]),
                dark_125c_pa=1e12 * leakage(values[f"{tag}_dark125"]), perim_share_125c=share)


def simulate(corner, netlist_text, photo, folder, study=False):
    device = read_device(netlist_text)
    drawn_text = with_perimeter(netlist_text, photo["perim"])
    output = kit.run_deck(folder, f"{corner['name']}.sp",
                          deck(corner, netlist_text, drawn_text, photo["width"], study))
    values = kit.figures(output, names(study))
    # the extracted junction has no perimeter, so the model's default of 1 um is what simulates
    extracted_perim = device["perim"] or MODEL_PERIM_UM
    rows = [row("extracted", corner, values, "extracted", device["area"], extracted_perim, photo["height"]),
            row("drawn", corner, values, "drawn", device["area"], photo["perim"], photo["height"])]
    if study:
        for height in STUDY_HEIGHTS:
            tag = f"h{height:g}"
            full, area_only = leakage(values[f"{tag}_dark125"]), leakage(values[f"{tag}a_dark125"])
            rows.append(row("model", corner, values, tag, photo["width"] * height, 2 * (photo["width"] + height),
                            height, share=(full - area_only) / full))
    return rows


def worst(rows, key):
    """The row with the greatest value of key; every value must be a finite number."""
    if not rows:
        raise ValueError(f"no rows to pick the greatest {key} from")
    for item in rows:
        value = item.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{item.get('case')} {item.get('corner')} {key} = {value!r} is not a finite number")
    return max(rows, key=lambda item: item[key])


def format_row(item):
    fields = []
    for column in COLUMNS:
        value = item[column]
        if isinstance(value, str):
            fields.append(value)
        elif column == "perim_share_125c":
            fields.append(f"{value:.3f}")
        elif column in ("temp_c",):
            fields.append(f"{value:g}")
        else:
            fields.append(f"{value:.4g}")
    return ",".join(fields)


def write_csv(rows, path=CSV):
    lines = [BANNER, ",".join(COLUMNS)]
    lines += [format_row(item) for item in rows]
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    return text


# kit model, for the hand comparisons

class KitEvaluator(Evaluator):
    # a process draw is multiplied by MC_PR_SWITCH = 0 in a corner run
    FUNCTIONS = dict(Evaluator.FUNCTIONS, gauss=lambda mean, spread, sigmas: mean)

    def evaluate(self, expression, depth=0):
        # parameters_fet_*.spice adds a bare draw after a braced nominal
        return super().evaluate(expression.replace("{", "(").replace("}", ")"), depth)


def kit_model(process, combined=None):
    """The ps2dn model card at a process corner, from models_diodes.spice and parameters_fet_<process>.spice."""
    combined = Path(combined) if combined else kit.combined()
    files = [combined / "continuous" / f"parameters_fet_{process}.spice",
             combined / "continuous" / "models_global.spice"]
    diodes = combined / "continuous" / "models_diodes.spice"
    for path in files + [diodes]:
        if not path.is_file():
            raise FileNotFoundError(f"{path}: kit model file is missing")
    params = ParameterSet()
    params.define_all({"corner_factor": "1", "process_mc_factor": "1", "mc_pr_switch": "0", "mc_mm_switch": "0"})
    for path in files:
        read_top_params(path.read_text(errors="replace"), params)

    lines = logical_lines(diodes.read_text(errors="replace"))
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", MODEL.lower()]]
    if len(start) != 1:
        raise MismatchError(f"found {len(start)} definitions of {MODEL}")
    card = None
    for line in lines[start[0] + 1:]:
        if line.startswith(".ends"):
            break
        if line.startswith(".model"):
            card = line.split(None, 3)
    if card is None or len(card) < 4 or card[2] != "d":
        raise MismatchError(f"{MODEL} holds no diode model card")
    expressions = parse_assignments(card[3])
    evaluator = KitEvaluator(params, {}, 0.0)
    wanted = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp", "js", "jsw", "n", "eg", "xti",
              "tref")
    missing = [name for name in wanted if name not in expressions]
    if missing:
        raise MismatchError(f"{MODEL} model card lacks {', '.join(missing)}")
    return {name: evaluator.evaluate(expressions[name]) for name in wanted}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Junction capacitance and dark current of the extracted photodiode")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--layout", type=Path, default=LAYOUT)
    parser.add_argument("--csv", type=Path, default=CSV)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    for path, made_by in ((args.netlist, "signoff extract"), (args.layout, "the magic build")):
        if not path.is_file():
            sys.exit(f"photodiode: {path} is missing ({made_by} writes it)")
    text = args.netlist.read_text()
    photo = read_photo(args.layout.read_text())
    problem = area_problem(read_device(text)["area"], photo["area"])
    if problem:
        sys.exit(f"photodiode: {problem}")

    table = kit.corners()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, table[name], text, photo, BUILD / name, name == STUDY_CORNER)
                   for name in table]
        rows = [item for future in futures for item in future.result()]
    rows.sort(key=lambda item: (item["case"] == "model", item["case"] == "drawn", list(table).index(item["corner"])))

    print(write_csv(rows, args.csv), end="")
    for case in ("extracted", "drawn"):
        chosen = [item for item in rows if item["case"] == case]
        dark = worst(chosen, "dark_pa")
        print(f"{case}_dark_max_pa = {dark['dark_pa']:.4g} at {dark['corner']}")
        cap = worst(chosen, "cap_0p2_ff")
        print(f"{case}_cap_max_ff = {cap['cap_0p2_ff']:.4g} at {cap['corner']}")


if __name__ == "__main__":
    main()
