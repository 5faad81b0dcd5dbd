import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ilmos.design import load_sizes

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_both_faults_are_there():
    assert {p.stem for p in PATCHES} >= {"switch_source_short", "guard_ring_removed"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch, tmp_path):
    shutil.copytree(ROOT / "ilmos", tmp_path / "ilmos",
                    ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_faulted_layout_still_builds(patch, tmp_path):
    # a fault that breaks the build is no catch, so the layout and its report must build
    shutil.copytree(ROOT / "ilmos", tmp_path / "ilmos",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    run = subprocess.run(
        [sys.executable, "-m", "ilmos.layout.swgm_core",
         "--sizes", str(ROOT / "design" / "swgm_core.toml"),
         "--devices", str(ROOT / "build" / "devices"),
         "--schematic", str(ROOT / "build" / "xschem" / "swgm_core.spice"),
         "--out", str(tmp_path / "fault.gds"), "--report", str(tmp_path / "fault.md")],
        cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    if patch.stem == "guard_ring_removed":
        # every finger keeps its schematic nets, so VDD reaches the tails and the
        # dummies without the ring
        # the copy's report names the absolute paths it was given, so only its header differs
        built = (tmp_path / "fault.md").read_text().split("\n\n")
        committed = (ROOT / "doc" / "swgm_core_layout.md").read_text().split("\n\n")
        assert built[0] == committed[0] and built[2:] == committed[2:]
        assert str(ROOT / "design" / "swgm_core.toml") in built[1]
    if patch.stem == "switch_source_short":
        # M3 has VDD and XA on both ends, so no schematic device matches its fingers
        tail = load_sizes().tail
        assert (f"| unmatched | ? | 0 | {tail.fingers} | {tail.w_finger_um:g} | {tail.l_um:g} "
                f"| {tail.w_um:g} | LOA | VDD,XA, VDD,XA |") in (tmp_path / "fault.md").read_text()
