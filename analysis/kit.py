import os
import re
import subprocess
from pathlib import Path

from analysis.mismatch import SPICEINIT
from analysis.wta_op import corners, parse

ROOT = Path(__file__).resolve().parent.parent
ERROR_WORDS = re.compile(r"^\s*error|singular matrix|timestep too small|no convergence|aborted|could not find", re.I)
LEVELS = {"low": "low", "high": "high", None: "nom"}
RESCAP = {None: "typical", "low": "low", "high": "high"}


class SimulationError(RuntimeError):
    pass


def combined():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def model_lines(corner):
    """The kit's models at a corner, with its resistor and capacitor corners as signoff sets them."""
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    if res not in LEVELS or cap not in LEVELS:
        raise ValueError(f"corner {corner['name']}: res {res!r} and cap {cap!r} must be low, high or absent")
    if (res is None) != (cap is None):
        raise ValueError(f"corner {corner['name']}: res and cap are set together or not at all")
    base = combined()
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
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


def run_deck(folder, name, deck, timeout=900):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + "\n" + done.stderr
    (folder / (name + ".out")).write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / name} (exit {done.returncode})")
    for line in output.splitlines():
        if ERROR_WORDS.search(line):
            raise SimulationError(f"ngspice reported {line.strip()!r} in {folder / name}")
    return done.stdout


def figures(text, names):
    try:
        return parse(text, names)
    except ValueError as error:
        raise SimulationError(str(error)) from None


__all__ = ["corners", "header", "model_lines", "run_deck", "figures", "SimulationError", "ROOT"]
