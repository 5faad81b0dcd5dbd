import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from ilmos.tables import check, sweep
from ilmos.tables.lookup import Tables
from ilmos.tables.sweep import Sweep

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
POINTS = ROOT / "tests" / "cases" / "table_interpolation_points.csv"

# COARSE GRIDS
# Both are built for the group of the worst committed point, nMOS ff 125 C. The V_DS grid
# in 0.2 V steps from 0.1 V ends at 1.1 V, which still holds that group's point (0.15 V).
GROUP = ("sg13_lv_nmos", "ff", 125)
COARSE = {
    "v_ds": {"v_ds": Sweep(0.1, 1.1, 0.2)},
    "v_gs": {"v_gs": Sweep(0.0, 1.3, 0.05)},
}
GATE_MISS = ("with 50 mV V_GS steps the committed points stay inside the {} bound "
             "(worst I_D -1.0 %, g_m -1.2 % at nMOS ff 125 C); only C_gg passes "
             "its bound, +0.72 % against 0.7 %")


def results_frame(*errors):
    """One results row per (I_D, g_m, C_gg) error triple, each row at its own L."""
    rows = []
    for number, triple in enumerate(errors):
        row = {"device": "sg13_lv_nmos", "corner": "tt", "temperature": 27,
               "l_um": 0.6 + 0.1 * number, "v_sb": 0.25, "v_ds": 0.65, "v_gs": 0.6325}
        for quantity, error in zip(check.QUANTITIES, triple):
            row[f"{quantity}_direct"] = 1e-4
            row[f"{quantity}_table"] = 1e-4 * (1 + error) if isinstance(error, float) else error
            row[f"{quantity}_error"] = error
        rows.append(row)
    return pd.DataFrame(rows)


def one_error(quantity, error):
    return tuple(error if name == quantity else 0.0 for name in check.QUANTITIES)


def reasons(failures):
    return "\n".join(failure.reason for failure in failures)


# COMMITTED POINTS

def test_committed_points_pass_the_bounds(tmp_path):
    if not (BUILT / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    points = check.read_points(POINTS)
    assert len(points) == 20
    results = check.compare(points, Tables(BUILT), tmp_path / "runs")
    failures = check.judge(results)
    report = check.write_report(results, tmp_path / "interpolation.txt", BUILT, POINTS, failures)
    print()
    for quantity, (error, point) in check.worst(results).items():
        print(f"worst {check.QUANTITIES[quantity]} error {error:+.2e} "
              f"(bound {check.BOUNDS[quantity]:.1e}) at {point.label()}")
    assert failures == [], reasons(failures)
    assert "Verdict: pass" in report.read_text()


# SYNTHETIC RESULTS

@pytest.mark.parametrize("quantity", list(check.QUANTITIES))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, fails", [(1.001, True), (1.0, False), (0.999, False)])
def test_error_at_the_bound(quantity, sign, scale, fails):
    error = sign * scale * check.BOUNDS[quantity]
    failures = check.judge(results_frame(one_error(quantity, error)))
    if fails:
        assert [(failure.quantity, failure.error) for failure in failures] == [(quantity, error)]
        assert check.QUANTITIES[quantity] in failures[0].reason
    else:
        assert failures == [], reasons(failures)


@pytest.mark.parametrize("quantity", list(check.QUANTITIES))
@pytest.mark.parametrize("past_first", [True, False])
def test_failing_row_is_found_in_either_order(quantity, past_first):
    bound = check.BOUNDS[quantity]
    rows = [one_error(quantity, -1.2 * bound), one_error(quantity, 0.5 * bound)]
    if not past_first:
        rows.reverse()
    results = results_frame(*rows)
    failures = check.judge(results)
    past = results.iloc[0 if past_first else 1]
    assert len(failures) == 1, reasons(failures)
    assert failures[0].quantity == quantity
    assert failures[0].error == -1.2 * bound
    assert failures[0].point == check.point_of(past)


def test_every_failing_row_is_listed():
    bound = check.BOUNDS["gm"]
    failures = check.judge(results_frame(one_error("gm", 2 * bound), one_error("gm", -3 * bound)))
    assert [failure.error for failure in failures] == [2 * bound, -3 * bound]


@pytest.mark.parametrize("quantity", list(check.QUANTITIES))
@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_in_either_order(quantity, larger_first):
    rows = [one_error(quantity, -0.006), one_error(quantity, 0.004)]
    if not larger_first:
        rows.reverse()
    results = results_frame(*rows)
    error, point = check.worst(results)[quantity]
    assert error == -0.006
    assert point == check.point_of(results.iloc[0 if larger_first else 1])


@pytest.mark.parametrize("nan_first", [True, False])
def test_worst_picks_a_non_finite_error(nan_first):
    rows = [one_error("id", math.nan), one_error("id", 0.004)]
    if not nan_first:
        rows.reverse()
    error, _ = check.worst(results_frame(*rows))["id"]
    assert math.isnan(error)


# GARBLED RESULTS

@pytest.mark.parametrize("column", [f"{quantity}_error" for quantity in check.QUANTITIES]
                         + list(check.FIELDS))
def test_missing_column_fails(column):
    results = results_frame(one_error("id", 0.001)).drop(columns=column)
    failures = check.judge(results)
    assert failures
    assert column in reasons(failures)


@pytest.mark.parametrize("quantity", list(check.QUANTITIES))
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "0.001x"])
def test_non_finite_error_fails(quantity, value):
    results = results_frame(one_error(quantity, 0.0), one_error(quantity, value))
    failures = check.judge(results)
    assert [failure.quantity for failure in failures] == [quantity], reasons(failures)
    assert "not a finite number" in failures[0].reason


@pytest.mark.parametrize("field", ["temperature", "l_um", "v_sb", "v_ds", "v_gs"])
def test_garbled_point_fails(field):
    results = results_frame(one_error("id", 0.001))
    results[field] = np.nan
    failures = check.judge(results)
    assert failures
    assert field in reasons(failures)


def test_empty_results_fail():
    failures = check.judge(results_frame(one_error("id", 0.001)).iloc[0:0])
    assert failures
    assert "no rows" in reasons(failures)


@pytest.mark.parametrize("bound", [None, math.nan, 0.0, -0.01])
def test_missing_bound_fails(bound):
    bounds = dict(check.BOUNDS)
    if bound is None:
        del bounds["gm"]
    else:
        bounds["gm"] = bound
    failures = check.judge(results_frame(one_error("id", 0.001)), bounds)
    assert [failure.quantity for failure in failures] == ["gm"]


# COMMAND LINE

@pytest.mark.parametrize("error, code, verdict", [(0.5, 0, "Verdict: pass"),
                                                   (1.2, 1, "Verdict: FAIL")])
def test_command_exit_and_report(monkeypatch, tmp_path, capsys, error, code, verdict):
    results = results_frame(one_error("cgg_total", error * check.BOUNDS["cgg_total"]))
    monkeypatch.setattr(check.lookup, "Tables", lambda folder: None)
    monkeypatch.setattr(check, "compare", lambda points, tables, runs: results)
    out = tmp_path / "interpolation.txt"
    assert check.main(["--tables", str(tmp_path), "--out", str(out)]) == code
    report = out.read_text()
    assert verdict in report
    for quantity, name in check.QUANTITIES.items():
        assert f"{name:<12}{100 * check.BOUNDS[quantity]:>6.1f} %" in report
    if code:
        assert "C_gg,total error" in capsys.readouterr().err


# COARSE BUILDS

def inside(point, grid):
    v_ds = sweep.Sweep(**grid["v_ds"]).values
    v_gs = sweep.Sweep(**grid["v_gs"]).values
    return v_ds[0] <= point.v_ds <= v_ds[-1] and v_gs[0] <= point.v_gs <= v_gs[-1]


@pytest.fixture(scope="module")
def coarse_results(tmp_path_factory):
    found = {}

    def results(axis):
        if axis not in found:
            folder = tmp_path_factory.mktemp(f"coarse_{axis}")
            device, corner, temperature = GROUP
            sweep.build(folder, devices=[device], corners=[corner], temperatures=[temperature],
                        grid=COARSE[axis])
            tables = Tables(folder)
            points = [point for point in check.read_points(POINTS)
                      if point.group == GROUP and inside(point, tables.grid)]
            assert points, f"no committed point in {GROUP} inside the coarse {axis} grid"
            found[axis] = check.compare(points, tables, folder / "check")
        return found[axis]

    return results


def gate_miss(quantity):
    return pytest.param("v_gs", quantity, marks=pytest.mark.xfail(
        strict=True, reason=GATE_MISS.format(check.QUANTITIES[quantity])))


@pytest.mark.parametrize("axis, quantity", [
    ("v_ds", "id"), ("v_ds", "gm"), ("v_ds", "cgg_total"), ("v_gs", "cgg_total"),
    gate_miss("id"), gate_miss("gm"),
])
def test_coarse_grid_fails_the_bound(coarse_results, axis, quantity):
    results = coarse_results(axis)
    failures = check.judge(results)
    error, point = check.worst(results)[quantity]
    print(f"\ncoarse {axis}: worst {check.QUANTITIES[quantity]} error {error:+.2e} "
          f"(bound {check.BOUNDS[quantity]:.1e}) at {point.label()}")
    assert quantity in {failure.quantity for failure in failures}, (
        f"{check.QUANTITIES[quantity]} stays inside its bound on the coarse {axis} grid")
