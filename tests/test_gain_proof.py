import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cg_model  # noqa: E402
import core_tran_post  # noqa: E402
import run_core_tran  # noqa: E402
import sizing_proof  # noqa: E402
from cg_model import ModelError  # noqa: E402

from ilmos import sizing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"


def test_sized_gain_model_against_its_transient(tmp_path):
    # the schematic transient of make tran at tt, both LO frequencies, against the
    # sizing's own prediction at that corner
    if not (TABLES / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    if not run_core_tran.SCHEMATIC.is_file():
        pytest.fail("build/xschem/swgm_core.spice is missing: run make netlist first")
    netlist = run_core_tran.read_netlist(run_core_tran.SCHEMATIC)
    corner = run_core_tran.load_corner("tt")
    (main, main_freq), (low, low_freq) = run_core_tran.CASES

    def work(case):
        name, lo_freq = case
        include = run_core_tran.corner_include(corner, low=name == low)
        return run_core_tran.run_case(netlist, include, tmp_path / "tt" / name, lo_freq, probes=True)

    run_core_tran.run_parallel(work, list(run_core_tran.CASES), 2)
    report = core_tran_post.report(run_core_tran.case_figures(tmp_path / "tt" / main, main_freq),
                                   run_core_tran.case_figures(tmp_path / "tt" / low, low_freq))
    (tmp_path / "tt" / "figures.txt").write_text(report + "\n")

    candidate, law, _ = sizing.read_sizing(ROOT / "design" / "swgm_core.toml")
    model = sizing.load_model(sizing.read_limits(), TABLES, tmp_path / "size")
    point = model.evaluate(candidate, law).points["tt"]
    rows = sizing_proof.gain_rows({"tt": point}, {"schematic": tmp_path})
    print(f"\n{rows[0]}")
    assert sizing_proof.misses(rows, []) == []

    # pinned at the committed sizing, tt: a table, formula or bench change shows here
    assert point.c_p_schematic_ff == pytest.approx(447.4, abs=0.05)
    assert point.tau_ps == pytest.approx(56.26, abs=0.05)
    assert point.cg_schematic_db == pytest.approx(13.174, abs=0.005)
    assert rows[0]["drop_predicted"] == pytest.approx(0.562, abs=0.005)
    assert rows[0]["cg_simulated"] == pytest.approx(13.97, abs=0.005)
    assert rows[0]["drop_simulated"] == pytest.approx(0.34, abs=0.005)


@pytest.mark.parametrize("gap, misses", [(1.49, False), (1.51, True), (-1.49, False), (-1.51, True),
                                         (math.nan, True)])
def test_proof_bound_edges(gap, misses):
    found = cg_model.proof_misses({"cg_gap_db": gap, "drop_gap_db": 9.0})
    assert bool(found) is misses
    if misses:
        assert found[0].startswith("cg_gap_db = ")


@pytest.mark.parametrize("first, second", [(0.2, 1.6), (1.6, 0.2)])
def test_either_gap_is_judged(first, second):
    found = cg_model.proof_misses({"cg_gap_db": first, "cg_gap_extracted_db": second})
    assert found == [f"{name} = 1.60" for name, value in
                     (("cg_gap_db", first), ("cg_gap_extracted_db", second)) if value == 1.6]


def test_no_gap_fails():
    with pytest.raises(ModelError, match="no gain gap"):
        cg_model.proof_misses({"cg_model_db": 8.0})
