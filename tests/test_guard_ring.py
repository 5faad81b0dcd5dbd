import subprocess
import sys
from pathlib import Path

import pytest

from ilmos.rules import guard_ring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "make_ring_cases.py"

PASS = "guard ring PASS"
NWELL_REMOVED = "guard ring FAIL: no closed N-well tie ring around swgm_core_quad"
SECOND = "swgm_core_quad at (20.000, 0.000)"
OTHER_WELL = "N-well tie ring around swgm_core_quad is not in the NWell of swgm_core_quad (same well)"
NWELL_SPACE = "is {} um from swgm_core_quad Activ on the {}, over the 5.0 um N-well ring space"
SUBSTRATE_SPACE = "is {} um from swgm_core_quad NWell on the {}, over the 5.0 um substrate ring space"
NWELL_SPACE_FAIL = f"guard ring FAIL: N-well tie ring around swgm_core_quad {NWELL_SPACE}"
SUBSTRATE_SPACE_FAIL = f"guard ring FAIL: substrate tie ring around swgm_core_quad {SUBSTRATE_SPACE}"
SIDES = ("left", "top", "bottom")
EXTENSION = "tie ring around swgm_core_quad has Activ more than 6.0 um from a Cont"
NWELL_EXTENSION = f"N-well {EXTENSION} (LU.d)"
SUBSTRATE_EXTENSION = f"substrate {EXTENSION} (LU.d1)"

# CASE TABLE
OUTCOMES = [
    ("ring_pass", {}, True, PASS),
    ("ring_pass_hierarchy", {}, True, PASS),
    ("ring_double_inner_bare", {}, True, PASS),
    ("ring_double_outer_bare", {}, True, PASS),
    ("ring_quad_clear_1dbu", {}, True, PASS),
    ("ring_nwell_missing", {}, False, NWELL_REMOVED),
    ("ring_nwell_gap", {}, False, "N-well tie ring around swgm_core_quad has a gap"),
    ("ring_nwell_gap_1dbu", {}, False, "N-well tie ring around swgm_core_quad has a gap"),
    ("ring_nwell_gap_5nm", {}, False, "N-well tie ring around swgm_core_quad has a gap"),
    ("ring_nwell_gap_1900nm", {}, False, "N-well tie ring around swgm_core_quad has a gap"),
    ("ring_nwell_gap_2100nm", {}, False, NWELL_REMOVED),
    ("ring_nwell_poly_cut", {}, False, "N-well tie ring around swgm_core_quad has a gap"),
    ("ring_nwell_no_cont", {}, False, "N-well tie ring around swgm_core_quad has no Cont"),
    ("ring_nwell_metal_gap", {}, False, "N-well tie ring around swgm_core_quad has no closed Metal1 loop"),
    ("ring_quad_pokes_10nm", {}, False, "N-well tie ring does not enclose swgm_core_quad"),
    ("ring_quad_touches", {}, False, "N-well tie ring does not enclose swgm_core_quad"),
    ("ring_substrate_missing", {}, False, "no closed substrate tie ring around swgm_core_quad"),
    ("ring_substrate_gap", {}, False, "substrate tie ring around swgm_core_quad has a gap"),
    ("ring_rings_swapped", {}, False, "substrate tie ring does not enclose the N-well tie ring"),
    ("ring_two_quads_second_bare", {}, False, f"no closed N-well tie ring around {SECOND}"),
    ("ring_two_quads_first_bare", {}, False, f"no closed N-well tie ring around {SECOND}"),
    ("ring_no_gatpoly", {}, False, "no GatPoly (5/0) shapes under swgm_core"),
    ("ring_no_quad", {}, False, "no instance of swgm_core_quad under swgm_core"),
    ("ring_quad_unplaced", {}, False, "GDS has 2 top cells (swgm_core, swgm_core_quad)"),
    ("ring_quad_unplaced", {"top": "swgm_core"}, False, "no instance of swgm_core_quad under swgm_core"),
    ("ring_pass", {"top": "absent_top"}, False, "no cell absent_top in GDS"),
    ("ring_garbled_text", {}, False, "ring_garbled_text.gds: not a GDSII stream"),
    ("ring_empty", {}, False, "ring_empty.gds: not a GDSII stream"),
    ("ring_truncated", {}, False, "ring_truncated.gds: Unexpected end-of-file"),
    ("ring_pass_strip_tails", {}, True, PASS),
    ("ring_nwell_other_well", {}, False, OTHER_WELL),
    ("ring_nwell_far_40um", {}, False, NWELL_SPACE.format("40.000", "left")),
    ("ring_nwell_one_cont", {}, False, NWELL_EXTENSION),
    ("ring_nwell_space_4900nm", {}, True, PASS),
    ("ring_nwell_space_5100nm", {}, False, NWELL_SPACE.format("5.100", "right")),
    ("ring_substrate_space_4900nm", {}, True, PASS),
    ("ring_substrate_space_5100nm", {}, False, SUBSTRATE_SPACE.format("5.100", "right")),
    *[(f"ring_nwell_space_{side}_4900nm", {}, True, PASS) for side in SIDES],
    *[(f"ring_nwell_space_{side}_5100nm", {}, False, NWELL_SPACE_FAIL.format("5.100", side))
      for side in SIDES],
    *[(f"ring_substrate_space_{side}_4900nm", {}, True, PASS) for side in SIDES],
    *[(f"ring_substrate_space_{side}_5100nm", {}, False, SUBSTRATE_SPACE_FAIL.format("5.100", side))
      for side in SIDES],
    ("ring_nwell_extension_5900nm", {}, True, PASS),
    ("ring_nwell_extension_6100nm", {}, False, f"{NWELL_EXTENSION} within (1.900, -2.000)"),
    ("ring_substrate_extension_5900nm", {}, True, PASS),
    ("ring_substrate_extension_6100nm", {}, False, f"{SUBSTRATE_EXTENSION} within (1.900, -4.000)"),
]


@pytest.mark.parametrize(
    "name, options, ok, says", OUTCOMES,
    ids=[f"{name}-{options.get('top', '')}".rstrip("-") for name, options, _, _ in OUTCOMES],
)
def test_case(name, options, ok, says):
    path = CASES / f"{name}.gds"
    assert path.is_file()
    passed, lines = guard_ring.check(path, **options)
    assert passed is ok
    if ok:
        assert lines[-1] == PASS
    else:
        assert lines[-1].startswith("guard ring FAIL: ")
        assert says in lines[-1]


SPACE_CASES = [
    (kind, side, gap)
    for kind in ("nwell", "substrate")
    for side in ("left", "top", "bottom", "right")
    for gap in (4900, 5100)
]


@pytest.mark.parametrize(
    "kind, side, gap", SPACE_CASES, ids=[f"{kind}-{side}-{gap}" for kind, side, gap in SPACE_CASES],
)
def test_space_is_measured_on_the_moved_side(kind, side, gap):
    # A check that measured the wrong side would still pass the 4.9 um cases, so the
    # ring's own line must name the side and the space as well.
    suffix = "" if side == "right" else f"_{side}"
    passed, lines = guard_ring.check(CASES / f"ring_{kind}_space{suffix}_{gap}nm.gds")
    line = lines[0] if kind == "nwell" else lines[1]
    if gap < 5000:
        assert passed
        assert f"largest gap {gap / 1000:.3f} um on the {side}," in line
    else:
        assert not passed
        expected = (NWELL_SPACE_FAIL if kind == "nwell" else SUBSTRATE_SPACE_FAIL).format("5.100", side)
        assert lines[-1] == expected


def test_nwell_removed_message_is_exact():
    passed, lines = guard_ring.check(CASES / "ring_nwell_missing.gds")
    assert not passed
    assert lines[-1] == NWELL_REMOVED


def test_one_line_per_ring():
    passed, lines = guard_ring.check(CASES / "ring_pass.gds")
    assert passed
    assert len(lines) == 3
    assert lines[0].startswith("N-well tie ring around swgm_core_quad: PASS")
    assert lines[1].startswith("substrate tie ring around swgm_core_quad: PASS")
    assert "largest gap 1.500 um" in lines[0]
    assert "largest gap 1.000 um" in lines[1]


def test_swapped_rings_name_both_faults():
    passed, lines = guard_ring.check(CASES / "ring_rings_swapped.gds")
    assert not passed
    assert OTHER_WELL in lines[-1]


@pytest.mark.parametrize("name", ["ring_two_quads_second_bare", "ring_two_quads_first_bare"])
def test_every_quad_instance_is_checked(name):
    passed, lines = guard_ring.check(CASES / f"{name}.gds")
    assert not passed
    assert len(lines) == 5
    assert sum("PASS" in line for line in lines[:-1]) == 2
    assert "at (0.000, 0.000)" not in lines[-1]
    assert f"no closed substrate tie ring around {SECOND}" in lines[-1]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    passed, lines = guard_ring.check(path)
    assert not passed
    assert lines == [f"guard ring FAIL: cannot read GDS {path}: no such file"]


def test_other_quad_name():
    passed, lines = guard_ring.check(CASES / "ring_pass.gds", quad="swgm_core_bias")
    assert not passed
    assert lines[-1] == "guard ring FAIL: no instance of swgm_core_bias under swgm_core"


def test_internal_error_fails(monkeypatch):
    def broken(*arguments):
        raise ValueError("broken region")

    monkeypatch.setattr(guard_ring, "tie_ring", broken)
    passed, lines = guard_ring.check(CASES / "ring_pass.gds")
    assert not passed
    assert lines[-1] == "guard ring FAIL: internal error ValueError: broken region"


# COMMAND LINE
def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ilmos.rules.guard_ring", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def test_command_line_pass():
    result = run_command(str(CASES / "ring_pass.gds"))
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == PASS


def test_command_line_fail():
    result = run_command(str(CASES / "ring_nwell_missing.gds"), "--top", "swgm_core")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == NWELL_REMOVED


def test_command_line_without_arguments_fails():
    result = run_command()
    assert result.returncode == 1
    assert result.stdout.startswith("guard ring FAIL: ")


# GENERATOR
def test_committed_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True, timeout=300)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert {f"{name}.gds" for name, _, _, _ in OUTCOMES} <= set(written)
    for name in written:
        assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), name
        assert (tmp_path / name).stat().st_size < 8192, name
