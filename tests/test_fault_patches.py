"""The planted faults (tests/faults/*.patch) apply to the tree as it is: a patch that no longer applies would
leave signoff's fault rows unable to run."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_fault_patch_applies_and_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

