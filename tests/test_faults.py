# ----------------------------------------------------------------------------
# test_faults.py    planted faults still apply to the tree
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_every_fault_is_listed():
    config = (ROOT / "signoff/stimdrv.toml").read_text()
    assert PATCHES
    for patch in PATCHES:
        assert f'patch   = "tests/faults/{patch.name}"' in config or f'patch = "tests/faults/{patch.name}"' in config, patch.name


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_applies_and_says_so(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "genstack", copy / "genstack")
    shutil.copytree(ROOT / "blocks", copy / "blocks")
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
