import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from alder import compile as compiler, stick as sticks, tech, template
from conftest import band, region

ROOT = Path(__file__).resolve().parent.parent
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff" / "alder.toml").read_text()).get("fault", [])
          if "patch" in fault]


def touched(patch):
    """Paths that a unified diff changes, without their a/ or b/ prefix."""
    return [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


def copy_sources(patch, folder):
    """The files a patch touches, copied from the repository into folder."""
    for name in touched(patch):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)


def run_patch(patch, folder, *options):
    return subprocess.run(["patch", "-p1", *options, "-i", str(patch)], cwd=folder, capture_output=True, text=True)


def test_faults_with_patches_are_listed():
    assert FAULTS, "signoff/alder.toml lists no [[fault]] with a patch"


# A patch that no longer applies would stand under its pending row unnoticed, so each is tried here.
@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_applies_to_the_sources(fault, tmp_path):
    assert shutil.which("patch"), "patch is not on the PATH"
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    assert touched(patch), f"{patch} changes no file"
    copy_sources(patch, tmp_path)
    result = run_patch(patch, tmp_path, "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_a_patch_that_no_longer_fits_fails(tmp_path):
    fault = FAULTS[0]
    patch = ROOT / fault["patch"]
    for name in touched(patch):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("a file the patch was not written for\n")
    assert run_patch(patch, tmp_path, "--dry-run").returncode != 0


# THE P_WIR FAULT IN THE DRAWN LAYOUT
def p_wir_joined(stick):
    """True when one Metal1 piece reaches the contacts on both sides of P_WIR, gate 4 of the P row."""
    layout = compiler.layout(sticks.read(stick))
    activ = region(layout, tech.ACTIV) & band(-1, template.NWELL_Y, 100, template.HEIGHT + 1)
    gate = sorted((region(layout, tech.GATPOLY) & activ).each(), key=lambda piece: piece.bbox().left)[4].bbox()
    contacts = [cut.bbox() for cut in region(layout, tech.CONT).each() if activ.interacting(db.Region(cut.bbox())).count()]
    left = max(c.center().x for c in contacts if c.right <= gate.left)
    right = min(c.center().x for c in contacts if c.left >= gate.right)
    sides = [db.Region([c for c in contacts if c.center().x == x]) for x in (left, right)]
    return any(all(side.interacting(db.Region(piece)).count() for side in sides)
               for piece in region(layout, tech.METAL1).each())


# The patch must short P_WIR in the layout itself, because the spec rows simulate the extracted layout.
def test_pwir_fault_joins_both_diffusions_of_p_wir(tmp_path):
    patch = ROOT / "tests" / "faults" / "pwir_wire.patch"
    copy_sources(patch, tmp_path)
    result = run_patch(patch, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert p_wir_joined(tmp_path / "cells" / "alder_div3w_1.stick")


def test_p_wir_of_the_design_joins_two_nets():
    assert not p_wir_joined(ROOT / "cells" / "alder_div3w_1.stick")
