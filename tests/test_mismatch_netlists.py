import sys
from pathlib import Path

import numpy as np
import pytest

from ilmos import design, sizing

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_core_tran as bench  # noqa: E402
import run_mismatch_compare as compare  # noqa: E402

TABLES = ROOT / "build" / "tables"
SAMPLES = 200
JOBS = 2
# Each netlist against the model in its own grouping and device form. A factor of 2 in
# the leak is 6 dB and one in the imbalance a ratio of 2, so both bounds catch it. The
# mean of 200 samples of about 8 dB sigma carries about 0.6 dB of sampling error.
PAIRINGS = {"schematic": ("merged", "schematic"), "extracted": ("per_finger", "extracted")}
MEAN_BOUND_DB = 3.0
SIGMA_BOUND = 1.5


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    for name, path in compare.NETLISTS.items():
        if not Path(path).is_file():
            pytest.fail(f"{path} is missing; run make netlist and make extract")
    include = compare.mismatch_include(bench.load_corner(compare.CORNER))
    folder = tmp_path_factory.mktemp("compare")
    return {name: compare.run_netlist(bench.read_netlist(path), include, folder / name, SAMPLES, JOBS)[0]
            for name, path in compare.NETLISTS.items()}


@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    model = sizing.load_model(sizing.read_limits(), TABLES, tmp_path_factory.mktemp("size"))
    candidate, law, _ = sizing.read_sizing(design.DEFAULT)
    point = model.evaluate(candidate, law).points[sizing.MCMRR_CORNER]
    return {name: model.mcmrr_sets(candidate, point, grouping)[form]
            for name, (grouping, form) in PAIRINGS.items()}


@pytest.mark.parametrize("name", list(PAIRINGS))
def test_model_against_the_netlist_monte_carlo(name, simulated, predicted):
    mcmrr = np.array([sample.mcmrr_db for sample in simulated[name]])
    imbalance = np.array([sample.imbalance_ua for sample in simulated[name]])
    model = predicted[name]
    print(f"\n{name}: MCMRR mean {mcmrr.mean():.2f} against {model.mcmrr_db.mean():.2f} dB, "
          f"imbalance sigma {imbalance.std(ddof=1):.2f} against {model.imbalance_ua.std(ddof=1):.2f} uA")
    assert abs(mcmrr.mean() - model.mcmrr_db.mean()) < MEAN_BOUND_DB
    ratio = model.imbalance_ua.std(ddof=1) / imbalance.std(ddof=1)
    assert 1 / SIGMA_BOUND < ratio < SIGMA_BOUND


def test_grouping_gap_against_the_netlists(simulated, predicted):
    """The merged netlist reads lower than Magic's by the w and l draw that its fingers share."""
    gap = (np.mean([sample.mcmrr_db for sample in simulated["extracted"]])
           - np.mean([sample.mcmrr_db for sample in simulated["schematic"]]))
    model_gap = predicted["extracted"].mcmrr_db.mean() - predicted["schematic"].mcmrr_db.mean()
    assert gap > 3.0
    assert abs(gap - model_gap) < MEAN_BOUND_DB
