import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

import test_equations

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults" / "equations"

# planted bug and the check that must catch it
CATCHES = {
    "edges_swapped": test_equations.check_edges,
    "mcmrr_sign_swapped": test_equations.check_mcmrr_sign,
    "mcmrr_absolute": test_equations.check_mcmrr_sign,
    "mcmrr_max_minus_min": test_equations.check_mcmrr_sign,
    "mixer_factor_dropped": test_equations.check_mixer_level,
    "mixer_factor_dropped_sampled": test_equations.check_mixer_level,
    "drain_charge_sign_swapped": test_equations.check_drain_charge,
}


def patched(name, folder):
    shutil.copytree(ROOT / "ilmos", folder / "ilmos", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-F0", "-i", str(FAULTS / f"{name}.patch")], cwd=folder,
                   check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location(f"equations_{name}", folder / "ilmos" / "equations.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_patch_has_a_catch():
    assert {path.stem for path in FAULTS.glob("*.patch")} == set(CATCHES)


@pytest.mark.parametrize("name", sorted(CATCHES))
def test_patch_says_it_is_a_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(CATCHES))
def test_planted_bug_is_caught(name, tmp_path):
    module = patched(name, tmp_path)
    with pytest.raises(AssertionError):
        CATCHES[name](module)


@pytest.mark.parametrize("check", sorted(set(CATCHES.values()), key=lambda check: check.__name__),
                         ids=lambda check: check.__name__)
def test_unpatched_copy_passes(check, tmp_path):
    # the copy is loaded the same way, so a catch is not the loading itself
    shutil.copytree(ROOT / "ilmos", tmp_path / "ilmos", ignore=shutil.ignore_patterns("__pycache__"))
    spec = importlib.util.spec_from_file_location("equations_copy", tmp_path / "ilmos" / "equations.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    check(module)
