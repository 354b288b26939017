import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_detector.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ERROR_WORDS = re.compile(r"^\s*error|singular matrix|timestep too small|no convergence|aborted|could not find", re.I)
LEVELS = {"low": "low", "high": "high", None: "nom"}
RESCAP = {None: "typical", "low": "low", "high": "high"}

# the kit's own run-folder settings (libs.tech/combined/spinit)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def combined():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


# corners

def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise ValueError(f"{path}: no corners")
    return found


def model_lines(corner):
    """The kit's models at a corner, with its resistor and capacitor corners as signoff sets them."""
    # a process named as the library's mismatch sections (tt_mm) switches the mismatch draws on
    process = corner["process"]
    mismatch = process.endswith("_mm")
    process = process.removesuffix("_mm")
    res = corner.get("res")
    cap = corner.get("cap")
    if res not in LEVELS or cap not in LEVELS:
        raise ValueError(f"corner {corner['name']}: res {res!r} and cap {cap!r} must be low, high or absent")
    if (res is None) != (cap is None):
        raise ValueError(f"corner {corner['name']}: res and cap are set together or not at all")
    base = combined()
    if not (base / "continuous" / f"parameters_fet_{process}.spice").is_file():
        raise ValueError(f"corner {corner['name']}: the kit has no process {corner['process']!r}")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {base}/continuous/parameters_fet_{process}.spice",
              f".include {base}/continuous/parameters_res_{LEVELS[res]}.spice",
              f".include {base}/continuous/parameters_cap_{LEVELS[cap]}.spice"]
    lines += [f".include {base}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {base}/corners/{process}.spice",
              f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/{rescap}.spice",
              f".include {base}/rescap/{rescap}__lin.spice"]
    return lines


def header(corner, title):
    return ([f"* {title} at {corner['name']}"] + model_lines(corner)
            + [f".temp {corner['temp']}", ".option gmin=1e-15"])


# runs

def run_deck(folder, name, deck, errors=ERROR_WORDS):
    # no time-out: a run that does not converge is ended by ngspice's own iteration limits
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + "\n" + done.stderr
    (folder / (name + ".out")).write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / name} (exit {done.returncode})")
    for line in output.splitlines():
        if errors.search(line):
            raise SimulationError(f"ngspice reported {line.strip()!r} in {folder / name}")
    return done.stdout


def parse(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"ngspice printed {line.strip()!r}, not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"ngspice printed a non-finite {', '.join(bad)}")
    return values


# a value as `print all` writes it, node or branch name first
PRINTED = re.compile(r"^([\w.#:\[\]()-]+) = (\S+)$")


def printed_values(output, pattern=PRINTED):
    """Every name = number line of an ngspice output, by lower-case name; a line with a garbled number fails."""
    values = {}
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"ngspice printed {line.strip()!r}, not a number") from None
    return values


def figures(text, names):
    try:
        return parse(text, names)
    except ValueError as error:
        raise SimulationError(str(error)) from None


__all__ = ["corners", "header", "model_lines", "parse", "run_deck", "figures", "printed_values", "SimulationError",
           "ROOT", "SPICEINIT"]
