import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "line_detector.toml"

# the two rows where signoff's own extraction and lvs fall short, with the project's stand-in checks
SIGNOFF_FAULTS = {"views:photodiode_perimeter", "views:photodiode_lvs_area"}


def make_list(name):
    match = re.search(rf"^{name} := (.+)$", (ROOT / "Makefile").read_text(), re.M)
    if not match:
        pytest.fail(f"the Makefile sets no {name}")
    return match[1].split()


def rows(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"pending line {number} has no reason: {line!r}")
        if key in found:
            raise ValueError(f"pending line {number} repeats {key}")
        found[key] = reason.strip()
    return found


def tool_rows(text):
    return sorted(key for key, reason in rows(text).items() if reason.startswith("tool:"))


def test_every_built_cell_and_strip_is_signed_off():
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    wanted = [name for leaf in make_list("LEAVES") for name in (leaf, f"{leaf}_strip")] + make_list("TILES")
    assert [name for name in wanted if name not in cells] == []


def test_only_faults_of_signoff_carry_the_tool_prefix():
    assert set(tool_rows(PENDING.read_text())) <= SIGNOFF_FAULTS


def test_tool_rows_of_the_project_are_refused():
    text = "views:photodiode_perimeter  tool: extraction\nbenches:jitter  tool: not built\n"
    assert not set(tool_rows(text)) <= SIGNOFF_FAULTS


def test_psrr_miss_stands_with_its_best_figure():
    reason = rows(PENDING.read_text()).get("stretch:psrr", "")
    figures = [float(value) for value in re.findall(r"(\d+\.\d+) dB", reason)]
    assert "against 40 dB" in reason and figures and max(figures) < 40


@pytest.mark.parametrize("text", ["benches:jitter\n", "stretch:psrr  one\nstretch:psrr  two\n"])
def test_garbled_pending_is_refused(text):
    with pytest.raises(ValueError):
        rows(text)
