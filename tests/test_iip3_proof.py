import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_core_iip3  # noqa: E402
import run_core_tran  # noqa: E402
import sizing_proof  # noqa: E402

from ilmos import sizing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CORNER = "ss_hot"           # the worst IIP3 corner of both the model and the two-tone runs


def test_sized_iip3_model_against_a_two_tone_transient(tmp_path):
    # one -25 dBm two-tone run of the sized schematic with its bleed at ss_hot, against
    # the sizing's prediction there
    if not (TABLES / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    netlist = run_core_tran.read_netlist(run_core_tran.SCHEMATIC)
    corner = run_core_tran.load_corner(CORNER)
    level, tone_dbm = run_core_iip3.LEVELS[0]
    folder = tmp_path / CORNER / level
    run_core_iip3.run_level(netlist, run_core_tran.corner_include(corner), folder, tone_dbm, probes=False)
    figures = run_core_iip3.level_figures(folder)
    assert figures.pin_dbm == pytest.approx(-25.0, abs=0.05)

    candidate, law, _ = sizing.read_sizing(ROOT / "design" / "swgm_core.toml")
    model = sizing.load_model(sizing.read_limits(), TABLES, tmp_path / "size")
    point = model.evaluate(candidate, law).points[CORNER]
    row = {"form": "schematic", "corner": CORNER, "iip3_gap": figures.iip3_dbm - point.iip3_dbm}
    print(f"\npredicted {point.iip3_dbm:.3f} dBm, two-tone {figures.iip3_dbm:.3f} dBm")
    assert sizing_proof.misses([{"form": "schematic", "corner": CORNER, "cg_gap": 0.0}], [row]) == []

    # pinned at the committed sizing: a model, table or bench change shows here
    assert point.iip3_dbm == pytest.approx(-1.887, abs=0.005)
    assert figures.iip3_dbm == pytest.approx(-2.922, abs=0.005)
