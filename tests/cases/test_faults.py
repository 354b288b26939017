import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FAULTS = tomllib.loads((ROOT / "signoff" / "line_detector.toml").read_text()).get("fault", [])
PATCHES = [fault["patch"] for fault in FAULTS if "patch" in fault]


def test_every_patch_is_listed():
    assert sorted(PATCHES) == sorted(f"tests/faults/{path.name}" for path in (ROOT / "tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch):
    assert (ROOT / patch).read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_the_tree(patch):
    # a patch that no longer applies would leave signoff's faults check with nothing planted
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(ROOT / patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
