import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cg_model  # noqa: E402
import core_tran_post  # noqa: E402
import run_core_tran  # noqa: E402
from cg_model import ModelError  # noqa: E402

from ilmos import design  # noqa: E402
from ilmos.tables.lookup import Tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    return Tables(TABLES)


def test_first_cut_gain_model_against_its_transient(tables, tmp_path):
    # the schematic transient of make tran, both LO frequencies, then the model at its
    # operating point
    if not run_core_tran.SCHEMATIC.is_file():
        pytest.fail("build/xschem/swgm_core.spice is missing: run make netlist first")
    netlist = run_core_tran.read_netlist(run_core_tran.SCHEMATIC)
    logs = {}
    for name, lo_freq in run_core_tran.CASES:
        logs[name], _ = run_core_tran.run_case(netlist, tmp_path / name, lo_freq, probes=True)
    (main, main_freq), (low, low_freq) = run_core_tran.CASES
    report = core_tran_post.report(run_core_tran.case_figures(tmp_path / main, main_freq),
                                   run_core_tran.case_figures(tmp_path / low, low_freq))
    (tmp_path / "figures.txt").write_text(report + "\n")
    simulated = cg_model.read_figures(tmp_path / "figures.txt")

    op = core_tran_post.operating_point(logs[main], cg_model.NEEDED)
    bench = cg_model.deck_parameters(cg_model.DECK.read_text())
    figures = cg_model.model(op, bench, design.load_sizes(), tables)
    figures.update(cg_model.compare(figures, simulated, ""))
    print(f"\nsimulated {simulated}, model {figures['cg_model_db']:.3f} dB, "
          f"C_P {figures['c_p_ff']:.2f} fF, tau {figures['tau_ps']:.2f} ps")
    assert cg_model.proof_misses(figures) == []

    # pinned at the first cut, tt: a table or formula change shows here
    assert figures["c_p_ff"] == pytest.approx(355.60, abs=0.05)
    assert figures["tau_ps"] == pytest.approx(29.70, abs=0.01)
    assert figures["cg_model_db"] == pytest.approx(8.11, abs=0.005)
    assert figures["drop_model_db"] == pytest.approx(0.48, abs=0.005)
    assert simulated["cg_db"] == pytest.approx(8.89, abs=0.005)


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
