import ast
import importlib
import inspect
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import kit, mismatch, wta_op  # noqa: E402

ANALYSIS = ROOT / "analysis"
SHARED = ("corners", "parse", "figures", "run_deck", "SPICEINIT", "SimulationError")
STUDIES = ("wta_op", "mismatch", "mirror", "mirror_study", "noise", "hand", "tracks", "photodiode", "output_load",
           "group_sink", "merge_switch", "bias_reference", "bias_decap")

GOOD = """Circuit: wta
sink_v = 0.38
winner_a_v = 1.2
loser_a_v = 0.06
"""
NAMES = ("sink_v", "winner_a_v", "loser_a_v")


class Ngspice:
    """Stands in for subprocess.run and notes which file launched it and how."""

    def __init__(self, stdout, stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode
        self.calls = []

    def __call__(self, args, **options):
        caller = inspect.currentframe().f_back.f_code.co_filename
        self.calls.append({"args": args, "options": options, "caller": Path(caller).name})
        return subprocess.CompletedProcess(args, self.returncode, stdout=self.stdout, stderr=self.stderr)


def sources():
    return sorted(ANALYSIS.rglob("*.py"))


def imported_modules(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            found.add(node.module or "")
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
    return found


def process_calls(path):
    """Calls of subprocess or os.system and os.popen in one file, with their keyword names."""
    tree = ast.parse(path.read_text())
    names = {alias.asname or alias.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
             and node.module == "subprocess" for alias in node.names}
    calls = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        if isinstance(function, ast.Attribute) and isinstance(function.value, ast.Name) and \
                (function.value.id == "subprocess" or (function.value.id, function.attr) in
                 (("os", "system"), ("os", "popen"))):
            calls.append((node.lineno, [keyword.arg for keyword in node.keywords]))
        elif isinstance(function, ast.Name) and function.id in names:
            calls.append((node.lineno, [keyword.arg for keyword in node.keywords]))
    return calls


# the ground floor

def test_kit_imports_nothing_from_the_studies():
    assert [name for name in imported_modules(ANALYSIS / "kit.py") if name.startswith("analysis")] == []


@pytest.mark.parametrize("module", STUDIES)
def test_every_study_takes_the_shared_pieces_from_kit(module):
    study = importlib.import_module(f"analysis.{module}")
    for name in SHARED:
        if hasattr(study, name):
            assert getattr(study, name) is getattr(kit, name), f"analysis.{module}.{name}"


@pytest.mark.parametrize("module", ["wta_op", "mirror", "mirror_study", "noise"])
def test_corner_studies_read_the_kit_corner_list(module):
    assert importlib.import_module(f"analysis.{module}").corners is kit.corners


def test_only_kit_launches_processes():
    launching = {path.relative_to(ROOT).as_posix() for path in sources()
                 if process_calls(path) or "subprocess" in imported_modules(path)}
    assert launching == {"analysis/kit.py"}


def test_no_process_call_in_analysis_passes_a_timeout():
    calls = {path.relative_to(ROOT).as_posix(): process_calls(path) for path in sources()}
    assert calls["analysis/kit.py"], "kit launches ngspice"
    timed = [(path, line) for path, found in calls.items() for line, keywords in found if "timeout" in keywords]
    assert timed == []
    assert "timeout" not in inspect.signature(kit.run_deck).parameters


def test_process_scan_sees_a_timeout(tmp_path):
    path = tmp_path / "timed.py"
    path.write_text("import subprocess\nfrom subprocess import run as go\n"
                    "subprocess.run(['ngspice'], timeout=5)\ngo(['ngspice'], cwd='.', timeout=9)\n")
    assert process_calls(path) == [(3, ["timeout"]), (4, ["cwd", "timeout"])]


# the runner

def test_runner_runs_ngspice_once_without_a_timeout(monkeypatch, tmp_path):
    ngspice = Ngspice(GOOD)
    monkeypatch.setattr(subprocess, "run", ngspice)
    assert kit.run_deck(tmp_path / "run", "deck.sp", "* deck\n.end\n") == GOOD
    [call] = ngspice.calls
    assert call["caller"] == "kit.py"
    assert call["args"] == ["ngspice", "-b", "deck.sp"]
    assert call["options"]["cwd"] == tmp_path / "run"
    assert "timeout" not in call["options"]
    assert (tmp_path / "run" / ".spiceinit").read_text() == kit.SPICEINIT
    assert "set num_threads=1" in kit.SPICEINIT.splitlines()
    assert (tmp_path / "run" / "deck.sp.out").read_text().startswith(GOOD)


@pytest.mark.parametrize("stdout, stderr, returncode, message", [
    (GOOD, "", 1, "exit 1"),
    (GOOD + "Error: no such vector v(x)\n", "", 0, "no such vector"),
    (GOOD, "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n", 0, "Timestep too small"),
    (GOOD, "Warning: singular matrix:  check nodes x and x\n", 0, "singular matrix"),
])
def test_runner_refuses_a_failed_run(monkeypatch, tmp_path, stdout, stderr, returncode, message):
    monkeypatch.setattr(subprocess, "run", Ngspice(stdout, stderr, returncode))
    with pytest.raises(kit.SimulationError, match=message):
        kit.run_deck(tmp_path, "deck.sp", "* deck\n.end\n")


def test_runner_takes_other_error_words(monkeypatch, tmp_path):
    # the photodiode model's warning passes the kit's words, not the mismatch study's
    warning = "Warning: xpd0:sky130_fd_pr__model__parasitic__diode_ps2dn_diode: IKR too small\n"
    monkeypatch.setattr(subprocess, "run", Ngspice(GOOD, warning))
    assert kit.run_deck(tmp_path, "deck.sp", "* deck\n.end\n") == GOOD
    with pytest.raises(kit.SimulationError, match="IKR too small"):
        kit.run_deck(tmp_path, "deck.sp", "* deck\n.end\n", errors=mismatch.ERROR_WORDS)


def test_wta_op_runs_ngspice_through_kit(monkeypatch, tmp_path):
    ngspice = Ngspice("".join(f"{name} = 0.{index + 1}\n" for index, name in enumerate(wta_op.NAMES)))
    monkeypatch.setattr(subprocess, "run", ngspice)
    values = wta_op.simulate(kit.corners()["tt"], ROOT / "cells" / "wta_element.spice", 12e-9, 10e-9, 7.5e-6,
                             tmp_path)
    assert values["sink_v"] == 0.1 and values["headroom_v"] == 0.5
    assert [(call["caller"], "timeout" in call["options"]) for call in ngspice.calls] == [("kit.py", False)]


def test_wta_op_deck_loads_the_kit_at_ss_hot(monkeypatch, tmp_path):
    ngspice = Ngspice("".join(f"{name} = 0.5\n" for name in wta_op.NAMES))
    monkeypatch.setattr(subprocess, "run", ngspice)
    corner = kit.corners()["ss_hot"]
    wta_op.simulate(corner, ROOT / "cells" / "wta_element.spice", 12e-9, 10e-9, 7.5e-6, tmp_path)
    [call] = ngspice.calls
    lines = (tmp_path / call["args"][-1]).read_text().splitlines()
    expected = kit.header(corner, "title")
    assert lines[0].startswith("* wta_element") and lines[0].endswith(" at ss_hot")
    assert lines[1:len(expected)] == expected[1:]
    assert not [line for line in lines if line.lower().startswith(".lib")]


def mismatch_output(nodes, levels=mismatch.LEVELS):
    lines = []
    for level in levels:
        lines.append(f"begin {level:g}")
        lines += [f"v({node}) = {level if node == 'set' else 0.3 + index / 1000:.12e}"
                  for index, node in enumerate(nodes)]
        lines.append(f"end {level:g}")
    return "\n".join(lines) + "\n"


def test_mismatch_runs_ngspice_through_kit(monkeypatch, tmp_path):
    pairs = mismatch.pair_list()[:2]
    _, nodes = mismatch.build_deck(1, "/opt/pdk", pairs)
    ngspice = Ngspice(mismatch_output(nodes))
    monkeypatch.setattr(subprocess, "run", ngspice)
    table = mismatch.run_seed(1, tmp_path, os.environ.get("PDK_ROOT", "/opt/pdk"), pairs)
    assert table[1.0]["g1b"] == pytest.approx(0.3 + nodes.index("g1b") / 1000)
    assert [(call["caller"], "timeout" in call["options"]) for call in ngspice.calls] == [("kit.py", False)]
    assert (tmp_path / ".spiceinit").read_text() == kit.SPICEINIT


@pytest.mark.parametrize("stderr, returncode", [
    ("Warning: m1: Vds too small\n", 0), ("", 1), ("Note: simulation aborted\n", 0),
])
def test_mismatch_run_fails_on_its_own_error_words(monkeypatch, tmp_path, stderr, returncode):
    pairs = mismatch.pair_list()[:1]
    _, nodes = mismatch.build_deck(1, "/opt/pdk", pairs)
    monkeypatch.setattr(subprocess, "run", Ngspice(mismatch_output(nodes), stderr, returncode))
    with pytest.raises(mismatch.MismatchError, match="seed 3"):
        mismatch.run_seed(3, tmp_path, "/opt/pdk", pairs)


# the parser

def test_parse_reads_every_figure():
    assert kit.parse(GOOD, NAMES) == {"sink_v": 0.38, "winner_a_v": 1.2, "loser_a_v": 0.06}


def test_parse_refuses_a_missing_figure():
    with pytest.raises(ValueError, match="loser_a_v"):
        kit.parse(GOOD.replace("loser_a_v = 0.06\n", ""), NAMES)


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(ValueError, match="not a number"):
        kit.parse(GOOD.replace("= 0.38", "= v(sink)"), NAMES)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_parse_refuses_a_non_finite_figure(value):
    with pytest.raises(ValueError, match="non-finite"):
        kit.parse(GOOD.replace("= 0.38", f"= {value}"), NAMES)


def test_figures_turns_a_parse_error_into_a_simulation_error():
    with pytest.raises(kit.SimulationError, match="sink_v"):
        kit.figures(GOOD.replace("sink_v = 0.38\n", ""), NAMES)


# the corner list

def test_corners_are_signoff_corners():
    table = kit.corners()
    assert list(table) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (table["ss_hot"]["res"], table["ss_hot"]["cap"]) == ("high", "high")
    assert (table["ff_cold"]["res"], table["ff_cold"]["cap"]) == ("low", "low")
    assert "res" not in table["tt"] and "cap" not in table["tt"]


def test_corners_of_a_file_without_corners_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="no corners"):
        kit.corners(path)


def test_corners_of_a_missing_file_are_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.corners(tmp_path / "none.toml")


# the model lines

def library_section(name):
    """The lines of one section of the kit's sky130.lib.spice, its includes made absolute."""
    base = kit.combined()
    lines = [line.strip() for line in (base / "sky130.lib.spice").read_text().splitlines()]
    start = lines.index(f".lib {name}")
    section = [line for line in lines[start + 1:lines.index(f".endl {name}", start)]
               if line and not line.startswith("*")]
    return [re.sub(r"^\.include (\S+)", lambda match: f".include {base}/{match[1]}", line) for line in section]


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "tt_mm", "ss_mm"])
def test_model_lines_without_rescap_are_the_library_section(process):
    assert kit.model_lines({"name": process, "process": process}) == library_section(process)


@pytest.mark.parametrize("res, cap", [("high", "high"), ("low", "low"), ("high", "low")])
def test_model_lines_take_the_rescap_files_of_the_corner(res, cap):
    base = kit.combined()
    lines = kit.model_lines({"name": "c", "process": "ss", "res": res, "cap": cap})
    assert lines[:5] == library_section("ss")[:5]
    assert f".include {base}/continuous/parameters_res_{res}.spice" in lines
    assert f".include {base}/continuous/parameters_cap_{cap}.spice" in lines
    assert lines[-2:] == [f".include {base}/rescap/res_{res}__cap_{cap}.spice",
                          f".include {base}/rescap/res_{res}__cap_{cap}__lin.spice"]


@pytest.mark.parametrize("corner, message", [
    ({"name": "c", "process": "tx"}, "no process"),
    ({"name": "c", "process": "tt_m"}, "no process"),
    ({"name": "c", "process": "tt", "res": "high"}, "together"),
    ({"name": "c", "process": "tt", "cap": "low"}, "together"),
    ({"name": "c", "process": "tt", "res": "hi", "cap": "high"}, "low, high or absent"),
    ({"name": "c", "process": "tt", "res": "high", "cap": "typical"}, "low, high or absent"),
])
def test_model_lines_refuse_a_garbled_corner(corner, message):
    with pytest.raises(ValueError, match=message):
        kit.model_lines(corner)


def test_printed_values_reads_names_with_branches_and_brackets():
    output = "Circuit: x\nOUT0 = 1.692e+00\nvdd#branch = -2.1e-05\nv(a10) = 0.9\nx1.n[2] = 0.1\nnoise\n"
    assert kit.printed_values(output) == {"out0": 1.692, "vdd#branch": -2.1e-05, "v(a10)": 0.9, "x1.n[2]": 0.1}


def test_printed_values_refuses_a_garbled_number():
    with pytest.raises(kit.SimulationError, match="not a number"):
        kit.printed_values("out0 = 1.6.9\n")
