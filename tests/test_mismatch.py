import json
import math
from pathlib import Path

import numpy as np
import pytest

from ilmos import equations, mismatch, sizing
from ilmos.equations import EquationError
from ilmos.mismatch import DeviceFit, Geometry, MismatchError

CASES = Path(__file__).resolve().parent / "cases"
GATE = np.array([0.4, 0.5, 0.6, 0.7])


# MONTE CARLO OUTPUT

def write_draws(path, rows, count=2, header=None):
    names = header or " ".join(f"i(vid{index})" for index in range(count))
    text = f"v-sweep {names}\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def good_rows():
    return [[gate, -1e-6 * (1 + gate), -1.1e-6 * (1 + gate)] for gate in GATE]


def test_currents_read_as_magnitudes(tmp_path):
    currents = mismatch.read_currents(write_draws(tmp_path / "d.txt", good_rows()), 2, GATE)
    assert currents.shape == (4, 2)
    assert currents[2, 1] == pytest.approx(1.1e-6 * 1.6)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "3 gate points"),
    (lambda rows: [row[:-1] for row in rows], "fields"),
    (lambda rows: [[row[0] + 0.01] + row[1:] for row in rows], "gate column"),
    (lambda rows: [row[:2] + [0.0] for row in rows], "finite and positive"),
    (lambda rows: [row[:2] + [math.nan] for row in rows], "finite and positive"),
])
def test_bad_currents_fail(tmp_path, change, message):
    path = write_draws(tmp_path / "d.txt", change(good_rows()))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_currents(path, 2, GATE)


def test_garbled_line_fails(tmp_path):
    path = write_draws(tmp_path / "d.txt", good_rows())
    path.write_text(path.read_text().replace("6.000000e-01", "6.0000x0e-01", 1))
    with pytest.raises(MismatchError, match="does not parse"):
        mismatch.read_currents(path, 2, GATE)


@pytest.mark.parametrize("header", ["i(vid1) i(vid0)", "i(vid0)", "i(vid0) i(vid1) i(vid2)"])
def test_header_must_name_the_ammeters_in_order(tmp_path, header):
    path = write_draws(tmp_path / "d.txt", good_rows(), header=header)
    with pytest.raises(MismatchError, match="header"):
        mismatch.read_currents(path, 2, GATE)


def test_missing_and_empty_output_fail(tmp_path):
    with pytest.raises(MismatchError, match="no Monte Carlo output"):
        mismatch.read_currents(tmp_path / "absent.txt", 2, GATE)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MismatchError, match="empty"):
        mismatch.read_currents(tmp_path / "empty.txt", 2, GATE)


def test_a_failed_run_gives_no_partial_fit(tmp_path, monkeypatch):
    """One set whose output is cut short fails the whole fit, and no fit file is left."""
    calls = []

    def run(geometry, folder, index, **_):
        calls.append(geometry)
        if len(calls) == 2:
            raise MismatchError("short output")
        return good_draws()

    monkeypatch.setattr(mismatch, "run_geometry", run)
    monkeypatch.setattr(mismatch, "model_files", lambda kit: [])
    out = tmp_path / "fit"
    out.mkdir()
    (out / mismatch.FIT_FILE).write_text("{}")
    with pytest.raises(MismatchError, match="short output"):
        mismatch.fit(out, geometries=mismatch.FIT_SET[:4], workers=1)
    assert not (out / mismatch.FIT_FILE).exists()
    assert not (out / mismatch.SUMMARY_FILE).exists()


# SHIFTS OF ONE INSTANCE
# An exponential-square curve stands in for the device: ln I = ln beta + 2 ln(V - V_th)
# above threshold, so ln(I / I_0) = d_beta - (g_m / I) d_vth to first order.

def square_law(gate, v_th=0.25, beta=1e-4):
    return beta * (gate - v_th) ** 2


def good_draws():
    gate = mismatch.gate_points()
    nominal = square_law(gate)
    draws = np.column_stack([square_law(gate, 0.25 + 1e-3, 1e-4 * 1.01),
                             square_law(gate, 0.25 - 2e-3, 1e-4 * 0.995)])
    return draws, nominal


def test_shifts_recover_threshold_and_current_factor():
    d_vth, d_beta, miss, _ = mismatch.shifts(*good_draws())
    # the first-order form leaves a few per cent of each shift over the window
    assert d_vth == pytest.approx([1e-3, -2e-3], rel=0.05)
    assert d_beta == pytest.approx([np.log(1.01), np.log(0.995)], rel=0.05, abs=2e-4)
    assert miss < 1e-3


def test_shifts_of_a_swapped_sign_differ():
    d_vth, _, _, _ = mismatch.shifts(*good_draws())
    assert d_vth[0] > 0 > d_vth[1]


def test_shifts_need_points_in_the_window():
    gate = mismatch.gate_points()
    flat = np.full(len(gate), 1e-6)
    with pytest.raises(MismatchError, match="gm/ID window"):
        mismatch.shifts(np.column_stack([flat, flat]), flat)


def test_shifts_refuse_mismatched_shapes():
    draws, nominal = good_draws()
    with pytest.raises(MismatchError, match="share the gate points"):
        mismatch.shifts(draws[:-1], nominal)


# PELGROM FIT

def test_one_length_splits_into_area_and_instance_parts():
    p = np.array([[4e-6, 0.0], [0.0, 1e-5]])
    q = np.array([[1e-8, 2e-9], [2e-9, 2e-4]])
    area = 5.0 * 0.15
    single = p / area + q
    many = p / (16 * area) + q
    found_p, found_q = mismatch.solve_length(single, many, 5.0, 0.15)
    assert found_p == pytest.approx(p, rel=1e-9, abs=1e-18)
    assert found_q == pytest.approx(q, rel=1e-9, abs=1e-18)


def exact_samples(covariance, count=400, seed=3):
    """Samples whose covariance with n - 1 equals the given one exactly."""
    raw = np.random.default_rng(seed).standard_normal((2, count))
    raw -= raw.mean(axis=1, keepdims=True)
    whitened = np.linalg.cholesky(np.linalg.inv(np.cov(raw, ddof=1))).T @ raw
    return np.linalg.cholesky(covariance) @ whitened


def test_device_fit_recovers_constants_from_sets():
    a_vth, a_beta = 2.2e-3, 0.35e-2
    p = np.diag([a_vth ** 2, a_beta ** 2])
    q = {0.13: np.array([[1.2e-7, 0.5e-6], [0.5e-6, 6.3e-4]]),
         0.5: np.array([[1.2e-8, 0.2e-7], [0.2e-7, 1.5e-5]])}
    results = {}
    for length, part in q.items():
        for m in (1, mismatch.MANY):
            covariance = p / (m * 5.0 * length) + part
            results[Geometry("sg13_lv_pmos", 5.0, length, m)] = tuple(exact_samples(covariance))
    fit = mismatch.fit_device(results)
    assert fit.a_vth == pytest.approx(a_vth, rel=1e-6)
    assert fit.a_beta == pytest.approx(a_beta, rel=1e-6)
    assert fit.per_instance(0.13) == pytest.approx(q[0.13], rel=1e-6, abs=1e-15)


def test_device_fit_needs_two_lengths():
    covariance = np.diag([1e-6, 1e-4])
    results = {Geometry("sg13_lv_pmos", 5.0, 0.13, m): tuple(exact_samples(covariance))
               for m in (1, mismatch.MANY)}
    with pytest.raises(MismatchError, match="two lengths"):
        mismatch.fit_device(results)


FIT = DeviceFit(a_vth=2.2e-3, a_beta=0.35e-2, rho_area=0.0, lengths=(0.13, 0.25),
                q=(((1e-7, 0.0), (0.0, 6.25e-4)), ((4e-8, 0.0), (0.0, 1e-4))))


def test_grouping_divides_only_the_instance_part():
    merged = FIT.device(5.0, 0.13, 32, 1)
    per_finger = FIT.device(5.0, 0.13, 32, 32)
    area = FIT.a_beta ** 2 / (32 * 5.0 * 0.13)
    assert merged[1, 1] == pytest.approx(area + 6.25e-4)
    assert per_finger[1, 1] == pytest.approx(area + 6.25e-4 / 32)


@pytest.mark.parametrize("groups", [0, 3, 33])
def test_grouping_must_split_the_fingers(groups):
    with pytest.raises(MismatchError, match="equal instances"):
        FIT.device(5.0, 0.13, 32, groups)


def test_instance_part_interpolates_in_log_length():
    middle = math.sqrt(0.13 * 0.25)
    sigma = math.sqrt(FIT.per_instance(middle)[1, 1])
    assert sigma == pytest.approx(math.sqrt(0.025 * 0.01))
    with pytest.raises(MismatchError, match="outside"):
        FIT.per_instance(0.5)


def test_fit_file_that_is_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch fit"):
        mismatch.load_fit(tmp_path)
    (tmp_path / mismatch.FIT_FILE).write_text("{not json")
    with pytest.raises(MismatchError, match="unreadable"):
        mismatch.load_fit(tmp_path)
    (tmp_path / mismatch.FIT_FILE).write_text(json.dumps({"kit": "nokit", "devices": {}, "model_files": []}))
    with pytest.raises(MismatchError):
        mismatch.load_fit(tmp_path)


# THE ROW'S STATISTIC

def case(name):
    return np.loadtxt(CASES / f"mcmrr_statistic_{name}.txt", comments="#")


@pytest.mark.parametrize("name, expected", [("inside", 30.05), ("past", 29.95)])
def test_statistic_of_the_cases(name, expected):
    values = case(name)
    low, high = sorted(set(values))
    assert list(values).count(low) == list(values).count(high) == 20
    # twenty at each level: mean (low + high) / 2, sigma (high - low) / 2 sqrt(40 / 39)
    worked = (low + high) / 2 - 3 * (high - low) / 2 * math.sqrt(40 / 39)
    assert worked == pytest.approx(expected, abs=1e-4)
    assert mismatch.statistic(values) == pytest.approx(worked, rel=1e-12)


@pytest.mark.parametrize("name, passes", [("inside", True), ("past", False)])
def test_cases_either_side_of_the_row(name, passes):
    spec = sizing.read_limits()
    row = spec.rows["mcmrr_db"]
    assert row.samples == 40
    assert (row.slack(mismatch.statistic(case(name))) >= 0) is passes


@pytest.mark.parametrize("name", ["inside", "past"])
def test_statistic_ignores_the_order(name):
    values = case(name)
    assert mismatch.statistic(values[::-1]) == pytest.approx(mismatch.statistic(values), rel=1e-12)
    assert mismatch.statistic(np.sort(values)) == pytest.approx(mismatch.statistic(values), rel=1e-12)


def test_statistic_of_several_sets_matches_each_set():
    sets = np.vstack([case("inside"), case("past")])
    assert mismatch.statistic(sets) == pytest.approx([mismatch.statistic(row) for row in sets], rel=1e-12)


@pytest.mark.parametrize("values", [[31.0], [], [30.0, math.nan], [30.0, math.inf]])
def test_statistic_of_bad_samples_fails(values):
    with pytest.raises(MismatchError):
        mismatch.statistic(values)


@pytest.mark.parametrize("figure, verdict", [(29.99, "caught"), (30.0, "missed"), (30.01, "missed")])
def test_mcmrr_row_catches_a_fault_below_its_limit(figure, verdict):
    assert sizing.verdict_of(sizing.read_limits().rows["mcmrr_db"], figure) == verdict


@pytest.mark.parametrize("figure, verdict", [(1.01, "caught"), (0.99, "missed")])
def test_drop_row_catches_a_fault_above_its_limit(figure, verdict):
    assert sizing.verdict_of(sizing.read_limits().rows["cg_drop_db"], figure) == verdict


@pytest.mark.parametrize("low, high, verdict", [(29.0, 29.9, "caught"), (30.1, 31.0, "missed"),
                                                (29.9, 30.1, "caught for some seeds only"),
                                                (30.1, 29.9, "caught for some seeds only")])
def test_fault_spread_across_the_limit(low, high, verdict):
    assert sizing.spread_verdict(sizing.read_limits().rows["mcmrr_db"], low, high) == verdict


def test_held_set_counts_from_the_lowest():
    statistics = np.arange(100.0)[::-1]
    assert sizing.held_statistic(statistics) == float(sizing.MCMRR_HELD - 1)


# MIXER-LEVEL FACTOR

G_M = 10e-3
Z_S = 300 - 150j


def test_one_pair_reads_twice_both_pairs_opposed():
    # pair B's IF+ device is M4, so a g_m error of the opposite sign there doubles the leak
    one = equations.mixer_mcmrr_array(1.01 * G_M, G_M, G_M, G_M, Z_S)
    both = equations.mixer_mcmrr_array(1.01 * G_M, G_M, G_M, 1.01 * G_M, Z_S)
    assert abs(one / both) == pytest.approx(2.0, rel=2e-3)
    assert one == pytest.approx(2 * equations.pair_mcmrr(1.01 * G_M, G_M, Z_S))


def test_both_pairs_alike_cancel():
    with pytest.raises(EquationError, match="leak equally"):
        equations.mixer_mcmrr_array(1.01 * G_M, G_M, 1.01 * G_M, G_M, Z_S)


def test_array_form_equals_the_scalar_form():
    g = np.array([1.02, 0.97]) * G_M
    array = equations.mixer_mcmrr_array(g, G_M, G_M, g[::-1], Z_S)
    for index in range(2):
        scalar = equations.mixer_mcmrr((g[index], G_M), (G_M, g[::-1][index]), Z_S)
        assert array[index] == pytest.approx(scalar, rel=1e-12)


def test_array_form_refuses_a_negative_g_m():
    with pytest.raises(EquationError, match="positive g_m"):
        equations.mixer_mcmrr_array(-G_M, G_M, G_M, G_M, Z_S)


BIAS = mismatch.CoreBias(g_m=G_M, c_gs=0.1e-12, gm_id=G_M / 0.7e-3, gm_slope=8.0, tail_gm_id=9.0, z_s=Z_S,
                         i_d=0.7e-3, z_if=800 - 300j, r_out=950.0)


def groups():
    return mismatch.grouping({"sg13_lv_pmos": FIT}, (5.0, 0.13, 32), (5.0, 0.13, 26), 1, 1)


def test_independent_mismatch_in_both_pairs_costs_three_db():
    """Each sample's leak is a zero-mean Gaussian, so drawing pair B as well raises its sigma
    by the square root of two and lowers the mean dB figure by 3.01 dB."""
    draws = mismatch.normals(5, 1000, 40)
    draws[..., 4:, :, :] = 0
    one = draws.copy()
    one[..., 2:4, :, :] = 0
    difference = (np.mean(mismatch.sample_core(BIAS, groups(), one).mcmrr_db)
                  - np.mean(mismatch.sample_core(BIAS, groups(), draws).mcmrr_db))
    assert difference == pytest.approx(20 * math.log10(math.sqrt(2)), abs=0.3)


def test_device_order_of_the_draws():
    """A draw on M1 alone leaks through pair A, and one on M5 alone as much through pair B."""
    draws = np.zeros((1, 2, len(mismatch.DEVICES), 2, 2))
    draws[..., 0, 1, 1] = 1.0
    first = mismatch.sample_core(BIAS, groups(), draws).mcmrr_db
    draws[..., 0, 1, 1] = 0.0
    draws[..., 3, 1, 1] = 1.0
    second = mismatch.sample_core(BIAS, groups(), draws).mcmrr_db
    assert first == pytest.approx(second, rel=1e-9)


def test_a_shared_tail_shift_leaks_nothing_into_a_matched_pair():
    draws = np.zeros((1, 2, len(mismatch.DEVICES), 2, 2))
    draws[..., 4, 1, 1] = 1.0
    draws[..., 0, 1, 1] = 1e-3
    tail = mismatch.sample_core(BIAS, groups(), draws).mcmrr_db
    draws[..., 4, 1, 1] = 0.0
    alone = mismatch.sample_core(BIAS, groups(), draws).mcmrr_db
    # the tail moves pair A's g_m level, and the leak of a given g_m ratio barely with it
    assert tail == pytest.approx(alone, abs=0.5)


# FEEDTHROUGH

def test_feedthrough_of_one_millivolt_between_the_pairs():
    """1 mV of offset on M1 is g_m / I_D mV of current imbalance in pair A. Against the 14.1 mV
    differential tone it reads 20 log(1 mV / 14.1 mV |Z_if| / R_out)."""
    draws = np.zeros((1, 2, len(mismatch.DEVICES), 2, 2))
    sigma = groups().pair[0][0][0, 0]
    draws[..., 0, 0, 0] = 1e-3 / sigma
    samples = mismatch.sample_core(BIAS, groups(), draws)
    amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (-30 / 10))
    # the shared tail moves the common source by half the offset, so the imbalance is
    # g_m times the full offset
    expected = 20 * math.log10(1e-3 / amplitude * abs(BIAS.z_if) / BIAS.r_out)
    assert samples.feedthrough_dbc[0, 0] == pytest.approx(expected, abs=0.05)


# W AND L DRAWS

GEOMETRY = Geometry("sg13_lv_pmos", 5.0, 0.18, 16)


def drawn_log(pairs):
    return "".join(f"drawn_l_{index} = {l:.12e}\ndrawn_w_{index} = {w:.12e}\n"
                   for index, (w, l) in enumerate(pairs))


def test_drawn_w_and_l_read_against_the_geometry():
    log = "Circuit\n" + drawn_log([(5.004e-6, 0.178e-6), (4.996e-6, 0.1825e-6)])
    drawn = mismatch.read_drawn(log, 2, GEOMETRY)
    assert drawn == pytest.approx(np.array([[4.0, -2.0], [-4.0, 2.5]]), abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("drawn_w_1", "drawn_x_1"), "no drawn w of instance 1"),
    (lambda log: log + "drawn_l_0 = 1.8e-07\n", "printed twice"),
    (lambda log: log.replace("1.825000000000e-07", "1.8250x0000000e-07"), "does not parse"),
    (lambda log: log.replace("1.825000000000e-07", "nan"), "no drawn l of instance 1"),
    (lambda log: log.replace("1.825000000000e-07", "1.825000000000e-05"), "do not fit"),
    (lambda log: log + "drawn_l_2 = 1.8e-07\n", "do not fit"),
])
def test_bad_drawn_printout_fails(change, message):
    log = change(drawn_log([(5.004e-6, 0.178e-6), (4.996e-6, 0.1825e-6)]))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_drawn(log, 2, GEOMETRY)


def draw_results(sensitivity, sigma=(4.0, 2.0), count=400, seed=7):
    """Sets whose shifts follow the drawn w and l exactly, plus an area part that shrinks with m."""
    generator = np.random.default_rng(seed)
    results = {}
    for length, matrix in sensitivity.items():
        for m in (1, mismatch.MANY):
            drawn = generator.standard_normal((count, 2)) * sigma
            area = generator.standard_normal((count, 2)) * np.array([5e-4, 3e-3]) / math.sqrt(m)
            shifts = drawn @ np.array(matrix).T + area
            results[Geometry("sg13_lv_pmos", 5.0, length, m)] = (shifts[:, 0], shifts[:, 1], drawn)
    return results


SENSITIVITY = {0.13: ((1e-5, -2e-4), (2e-4, -1.3e-2)), 0.5: ((5e-6, -4e-5), (2e-4, -2e-3))}


def test_draw_fit_recovers_the_sensitivity_and_the_sigmas():
    sigma, lengths, sensitivity = mismatch.fit_draws(draw_results(SENSITIVITY))
    assert lengths == (0.13, 0.5)
    assert sigma == pytest.approx((4.0, 2.0), rel=0.05)
    for length, found in zip(lengths, sensitivity):
        expected = np.array(SENSITIVITY[length])
        assert np.array(found)[:, 1] == pytest.approx(expected[:, 1], rel=0.1)


def test_draw_fit_needs_two_lengths():
    results = {key: value for key, value in draw_results(SENSITIVITY).items() if key.l_um == 0.13}
    with pytest.raises(MismatchError, match="two lengths"):
        mismatch.fit_draws(results)


DRAWN_FIT = DeviceFit(a_vth=2.2e-3, a_beta=0.35e-2, rho_area=0.0, lengths=(0.13, 0.5),
                      q=(((1e-7, 0.0), (0.0, 6.25e-4)), ((4e-8, 0.0), (0.0, 1e-4))),
                      sigma_wl=(4.0, 2.0), sensitivity=tuple(SENSITIVITY.values()))


def test_draw_sensitivity_interpolates_in_log_length():
    middle = math.sqrt(0.13 * 0.5)
    assert DRAWN_FIT.draw_sensitivity(middle)[1, 1] == pytest.approx((-1.3e-2 - 2e-3) / 2)
    assert DRAWN_FIT.draw_sensitivity(0.13)[0, 1] == pytest.approx(-2e-4)
    with pytest.raises(MismatchError, match="outside"):
        DRAWN_FIT.draw_sensitivity(1.0)
    with pytest.raises(MismatchError, match="no sensitivity"):
        FIT.draw_sensitivity(0.13)


def test_draw_parts_split_the_draw_over_the_groups():
    _, merged, shifts = DRAWN_FIT.draw_parts(5.0, 0.13, 32, 1)
    _, per_finger, _ = DRAWN_FIT.draw_parts(5.0, 0.13, 32, 32)
    assert merged == pytest.approx(np.diag([4.0, 2.0]))
    assert per_finger == pytest.approx(np.diag([4.0, 2.0]) / math.sqrt(32))
    assert shifts == pytest.approx(np.array(SENSITIVITY[0.13]) @ np.diag([4.0, 2.0]))


@pytest.mark.parametrize("change", [
    lambda entry: entry.pop("sensitivity"),
    lambda entry: entry.update(sigma_wl_nm=[4.0]),
    lambda entry: entry.update(sigma_wl_nm=[4.0, 0.0]),
    lambda entry: entry["sensitivity"].pop(),
    lambda entry: entry["sensitivity"][0][1].append(1.0),
])
def test_fit_file_with_a_garbled_draw_table_fails(tmp_path, monkeypatch, change):
    entry = {"a_vth": 2.2e-3, "a_beta": 3.5e-3, "rho_area": 0.0, "lengths": [0.13, 0.5],
             "q": [[[1e-7, 0.0], [0.0, 6e-4]], [[4e-8, 0.0], [0.0, 1e-4]]], "sigma_wl_nm": [4.0, 2.0],
             "sensitivity": [[list(row) for row in matrix] for matrix in SENSITIVITY.values()]}
    monkeypatch.setattr(mismatch, "model_files", lambda kit: [])
    record = {"kit": "ihp-sg13g2", "model_files": [], "devices": {"sg13_lv_pmos": entry, "sg13_lv_nmos": entry}}
    (tmp_path / mismatch.FIT_FILE).write_text(json.dumps(record))
    assert mismatch.load_fit(tmp_path)["sg13_lv_pmos"].sigma_wl == (4.0, 2.0)
    change(entry)
    (tmp_path / mismatch.FIT_FILE).write_text(json.dumps(record))
    with pytest.raises(MismatchError, match="unreadable"):
        mismatch.load_fit(tmp_path)


# TWO-PHASE LEAK
# One pair device whose drain current answers its V_SG through g_m, its source through g_o
# and both through its channel charge, on a tail node of admittance 1/Z_S.

OMEGA = 2 * math.pi * 1.03e9
Y_GATE = G_M + 1j * OMEGA * 0.2e-12


def drains(g=(G_M,) * 4, y=(Y_GATE,) * 4, g_o=(0.0,) * 4, x_gate=(0.0,) * 4, x_common=(0.0,) * 4, z_s=Z_S):
    return equations.mixer_mcmrr_drains(g, y, g_o, x_gate, x_common, z_s, OMEGA)


def test_drains_of_a_g_m_mismatch_alone_are_equation_twenty_three():
    """Without g_o and channel charge the leak is 2 (g_1 - g_2) / ((g_1 + g_2)(1 + Z_s Y))."""
    g_1 = 1.01 * G_M
    found = drains(g=(g_1, G_M, G_M, G_M), y=(g_1 + Y_GATE - G_M, Y_GATE, Y_GATE, Y_GATE))
    closed = 2 / (2 * (g_1 - G_M) / ((g_1 + G_M) * (1 + Z_S * (g_1 + G_M + 2 * (Y_GATE - G_M)))))
    assert found == pytest.approx(closed, rel=1e-12)


def test_a_gate_capacitance_mismatch_alone_leaks_nothing():
    with pytest.raises(EquationError, match="leak equally"):
        drains(y=(Y_GATE + 1j * OMEGA * 20e-15, Y_GATE, Y_GATE, Y_GATE))


def test_output_conductance_in_step_with_g_m_only_loads_the_tail_node():
    """With g_o = r g_m on every device the g_o mismatch cancels the g_o that the tail node
    carries, and the leak is 2 dg (1/Z_s - r j omega (C_1 + C_2)) / (2 g (1/Z_s + Y + G_o))."""
    ratio, g_1 = 0.2, 1.01 * G_M
    y_1 = g_1 + Y_GATE - G_M
    found = drains(g=(g_1, G_M, G_M, G_M), y=(y_1, Y_GATE, Y_GATE, Y_GATE),
                   g_o=(ratio * g_1, ratio * G_M, ratio * G_M, ratio * G_M))
    gate = 1j * OMEGA * 0.2e-12
    node = 1 / Z_S + y_1 + Y_GATE + ratio * (g_1 + G_M)
    closed = 2 / (2 * (g_1 - G_M) * (1 / Z_S - 2 * ratio * gate) / ((g_1 + G_M) * node))
    assert found == pytest.approx(closed, rel=1e-9)


def test_drains_in_both_pairs_alike_cancel():
    with pytest.raises(EquationError, match="leak equally"):
        drains(x_common=(1e-15, 0.0, 1e-15, 0.0))


@pytest.mark.parametrize("change, message", [
    (dict(g=(G_M,) * 3), "every figure"),
    (dict(g=(-G_M, G_M, G_M, G_M)), "positive"),
    (dict(g_o=(-1e-3, 0.0, 0.0, 0.0)), "at least 0"),
    (dict(x_gate=(math.nan, 0.0, 0.0, 0.0)), "finite"),
])
def test_drains_refuse_bad_figures(change, message):
    with pytest.raises(EquationError, match=message):
        drains(**({"x_common": (1e-15, 0.0, 0.0, 0.0)} | change))


DRAIN = mismatch.Drain(g_o=2e-3, x_gate=40e-15, x_common=-6e-15, slopes_v=(0.5, 2.5, 1.7),
                       slopes_l=(-0.1, 2.0, 1.9), l_um=0.13)
DRAWN_BIAS = mismatch.CoreBias(g_m=G_M, c_gs=0.1e-12, gm_id=G_M / 0.7e-3, gm_slope=8.0, tail_gm_id=9.0,
                               z_s=Z_S, i_d=0.7e-3, z_if=800 - 300j, r_out=950.0, drain=DRAIN)


def drawn_groups():
    return mismatch.grouping({"sg13_lv_pmos": DRAWN_FIT}, (5.0, 0.13, 32), (5.0, 0.13, 26), 1, 1)


def test_two_phases_need_the_drain_and_the_draw_table():
    draws = mismatch.normals(5, 2, 40)
    with pytest.raises(MismatchError, match="drain response"):
        mismatch.sample_core(BIAS, drawn_groups(), draws, phases=2)
    with pytest.raises(MismatchError, match="w and l draw"):
        mismatch.sample_core(DRAWN_BIAS, groups(), draws, phases=2)
    with pytest.raises(MismatchError, match="one or two phases"):
        mismatch.sample_core(DRAWN_BIAS, drawn_groups(), draws, phases=3)
