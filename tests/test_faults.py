import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff" / "alder.toml").read_text()).get("fault", [])
          if "patch" in fault]


def touched(patch):
    """Paths that a unified diff changes, without their a/ or b/ prefix."""
    return [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


def test_faults_with_patches_are_listed():
    assert FAULTS, "signoff/alder.toml lists no [[fault]] with a patch"


# A patch that no longer applies would stand under its pending row unnoticed, so each is tried here.
@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_applies_to_the_sources(fault, tmp_path):
    assert shutil.which("patch"), "patch is not on the PATH"
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    files = touched(patch)
    assert files, f"{patch} changes no file"
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_a_patch_that_no_longer_fits_fails(tmp_path):
    fault = FAULTS[0]
    patch = ROOT / fault["patch"]
    for name in touched(patch):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("a file the patch was not written for\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
