"""Each planted fault applies to the tree as it is and says that it is a deliberate test bug."""
import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_fault_applies_and_says_so(path):
    with open(path) as f:
        assert f.readline().startswith("A deliberate test bug")
    with open(path) as f:
        done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0"], stdin=f, cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
