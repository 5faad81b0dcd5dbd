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
# Each netlist against the model's two-phase leak in its own grouping and device form. A
# factor of 2 in the leak is 6 dB and one in the imbalance a ratio of 2, so the mean and
# imbalance bounds catch it. The mean of 200 samples of about 8 dB sigma carries about
# 0.6 dB of sampling error. A leak of one phase has a per-sample sigma of 9.3 to 9.6 dB
# against the runs' 7.7 to 7.9 dB, which the sigma bound refuses. The row's statistic of the
# runs is the mean over their five sets of 40.
PAIRINGS = {"schematic": ("merged", "schematic"), "extracted": ("per_finger", "extracted")}
MEAN_BOUND_DB = 3.0
SAMPLE_SIGMA_BOUND_DB = 0.8
STATISTIC_BOUND_DB = 3.0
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
    return {(name, phases): model.mcmrr_sets(candidate, point, grouping, phases)[form]
            for name, (grouping, form) in PAIRINGS.items() for phases in (1, 2)}


def set_statistics(samples):
    values = np.array([sample.mcmrr_db for sample in samples])
    sets = len(values) // compare.SET_SIZE
    return np.array([np.mean(chunk) - 3 * np.std(chunk, ddof=1)
                     for chunk in values[:sets * compare.SET_SIZE].reshape(sets, compare.SET_SIZE)])


@pytest.mark.parametrize("name", list(PAIRINGS))
def test_model_against_the_netlist_monte_carlo(name, simulated, predicted):
    mcmrr = np.array([sample.mcmrr_db for sample in simulated[name]])
    imbalance = np.array([sample.imbalance_ua for sample in simulated[name]])
    model = predicted[name, 2]
    sigma, model_sigma = mcmrr.std(ddof=1), model.mcmrr_db.std(ddof=1)
    statistic, model_statistic = np.mean(set_statistics(simulated[name])), np.median(model.statistics())
    print(f"\n{name}: MCMRR mean {mcmrr.mean():.2f} against {model.mcmrr_db.mean():.2f} dB, sample sigma "
          f"{sigma:.2f} against {model_sigma:.2f} dB, statistic of the sets {statistic:.2f} against "
          f"{model_statistic:.2f} dB, imbalance sigma {imbalance.std(ddof=1):.2f} against "
          f"{model.imbalance_ua.std(ddof=1):.2f} uA")
    assert abs(mcmrr.mean() - model.mcmrr_db.mean()) < MEAN_BOUND_DB
    assert abs(sigma - model_sigma) < SAMPLE_SIGMA_BOUND_DB
    assert abs(statistic - model_statistic) < STATISTIC_BOUND_DB
    ratio = model.imbalance_ua.std(ddof=1) / imbalance.std(ddof=1)
    assert 1 / SIGMA_BOUND < ratio < SIGMA_BOUND


@pytest.mark.parametrize("name", list(PAIRINGS))
def test_one_phase_leak_misses_the_sample_sigma(name, simulated, predicted):
    """The one-phase leak that the search still holds is too wide by more than the bound,
    and its statistic lies below the runs', on the safe side."""
    mcmrr = np.array([sample.mcmrr_db for sample in simulated[name]])
    model = predicted[name, 1]
    assert model.mcmrr_db.std(ddof=1) - mcmrr.std(ddof=1) > SAMPLE_SIGMA_BOUND_DB
    assert np.median(model.statistics()) < np.mean(set_statistics(simulated[name]))


def test_grouping_gap_against_the_netlists(simulated, predicted):
    """The merged netlist reads lower than Magic's by the w and l draw that its fingers share."""
    gap = (np.mean([sample.mcmrr_db for sample in simulated["extracted"]])
           - np.mean([sample.mcmrr_db for sample in simulated["schematic"]]))
    model_gap = predicted["extracted", 2].mcmrr_db.mean() - predicted["schematic", 2].mcmrr_db.mean()
    assert gap > 3.0
    assert abs(gap - model_gap) < MEAN_BOUND_DB
