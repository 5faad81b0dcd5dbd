import math
from pathlib import Path

import numpy as np
import pytest

from ilmos import limits, rppd, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
SPEC = sizing.read_limits()
CANDIDATE = sizing.Candidate(pair_fingers=40, pair_l_um=0.13, tail_fingers=28, tail_l_um=0.13, i_b_ma=1.7,
                             load_l_um=19.0, v_sd3=0.31, v_if=0.42, bleed_fingers=16, bleed_l_um=0.7)
COMFORTABLE = {"cg_db": 13.0, "core_current_ma": 1.7, "iip3_dbm": 0.0, "cg_drop_db": 0.3,
               "core_area_um2": 3000.0, "mcmrr_db": 40.0}
# the MCMRR row is judged at tt alone, the others at their worst corner
JUDGED_AT = {"core_area_um2": None, "mcmrr_db": "tt"}


# LIMITS FILE

def limits_copy(tmp_path, old, new):
    text = sizing.LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_locked_limits_give_every_binding_row():
    assert set(SPEC.rows) == set(sizing.BINDING)
    assert SPEC.rows["cg_db"] == sizing.Row("cg_db", 10.0, "min", "dB")
    assert SPEC.rows["mcmrr_db"] == sizing.Row("mcmrr_db", 30.0, "min", "dB", 40)
    assert SPEC.rows["core_current_ma"].sense == "max"
    assert [corner.name for corner in SPEC.corners] == ["tt", "ss_hot", "ff_cold"]
    assert SPEC.corners[1] == limits.Corner("ss_hot", "ss", 1.08, 125.0, "bcs")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.read_limits(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(sizing.LIMITS.read_text()[:400] + "\n[[spec\nname = ")
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.read_limits(path)


def test_limits_without_a_binding_row_fail(tmp_path):
    path = limits_copy(tmp_path, 'name = "cg_drop_db"', 'name = "cg_drop_other"')
    with pytest.raises(sizing.SizingError, match="no binding row cg_drop_db"):
        sizing.read_limits(path)


def test_limits_of_another_kit_fail(tmp_path):
    path = limits_copy(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.read_limits(path)


def test_row_with_two_bounds_fails(tmp_path):
    path = limits_copy(tmp_path, "min = 10\n", "min = 10\nmax = 30\n")
    with pytest.raises(sizing.SizingError, match="exactly one"):
        sizing.read_limits(path)


# JUDGING A SIZING

def point(corner, **figures):
    values = dict(COMFORTABLE) | figures
    return sizing.Point(
        corner=corner, i_b_ma=values["core_current_ma"], r_l_ohm=2000.0, v_xa=0.8, v_if=0.42, vb=0.3,
        vlol=0.5, vbleed=0.45, vbleed_low=0.46, i_bleed_ma=0.6, i_bleed_low_ma=0.65, duty=0.85, duty_low=0.92,
        g_m_ms=10.0, r_out_ohm=700.0, c_p_ff=450.0,
        c_p_schematic_ff=400.0, tau_ps=45.0, t_1_ps=20.0, cg_db=values["cg_db"],
        cg_low_db=values["cg_db"] + values["cg_drop_db"], cg_schematic_db=values["cg_db"],
        cg_schematic_low_db=values["cg_db"] + values["cg_drop_db"], cg_drop_db=values["cg_drop_db"], iip3_dbm=values["iip3_dbm"], iip3_input_dbm=values["iip3_dbm"],
        swing_v=0.1, pair_gm_id=12.0, pair_gm_slope=8.0, tail_gm_id=9.0, tail_gds_ms=1.3, c_if_ff=800.0,
        c_gs_ff=100.0, c_gs_schematic_ff=150.0, headroom={"tail": 0.05, "pair": 0.05, "bleed": 0.05})


def judged(row_name, figure):
    model = sizing.Model(SPEC, None, {}, None, 0.0, None)
    figures = {} if row_name in JUDGED_AT else {row_name: figure}
    points = {"tt": point("tt"), "ss_hot": point("ss_hot", **figures), "ff_cold": point("ff_cold")}
    area = figure if row_name == "core_area_um2" else COMFORTABLE["core_area_um2"]
    mcmrr = figure if row_name == "mcmrr_db" else COMFORTABLE["mcmrr_db"]
    return model.judge(CANDIDATE, "fixed", points, area, mcmrr)


def edge(row_name):
    row = SPEC.rows[row_name]
    margin = sizing.MARGINS[row_name]
    return row.bound + margin if row.sense == "min" else row.bound - margin, row.sense


@pytest.mark.parametrize("row_name", sizing.BINDING)
def test_figure_just_inside_its_margin_is_taken(row_name):
    held, sense = edge(row_name)
    step = 1e-3 * sizing.SCALES[row_name]
    evaluation = judged(row_name, held + step if sense == "min" else held - step)
    assert evaluation.score >= 0
    assert evaluation.binding[0] == row_name
    if row_name != "core_area_um2":     # the area is the same at every corner
        assert evaluation.binding[1][1] == (JUDGED_AT.get(row_name) or "ss_hot")


@pytest.mark.parametrize("row_name", sizing.BINDING)
def test_figure_just_past_its_margin_is_refused(row_name):
    held, sense = edge(row_name)
    step = 1e-3 * sizing.SCALES[row_name]
    evaluation = judged(row_name, held - step if sense == "min" else held + step)
    assert evaluation.score < 0
    assert sizing.failures(evaluation)[0][0] == row_name


@pytest.mark.parametrize("row_name", ["cg_db", "iip3_dbm", "core_current_ma"])
def test_nan_figure_is_refused(row_name):
    assert judged(row_name, math.nan).score == -math.inf


def test_headroom_just_past_zero_is_refused():
    model = sizing.Model(SPEC, None, {}, None, 0.0, None)
    points = {name: point(name) for name in ("tt", "ss_hot", "ff_cold")}
    points["ff_cold"].headroom["bleed"] = -1e-4
    evaluation = model.judge(CANDIDATE, "fixed", points, 3000.0, 40.0)
    assert evaluation.binding[0] == "headroom_bleed" and evaluation.binding[1][1] == "ff_cold"
    assert evaluation.score < 0


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_of_a_minimum_row_in_both_orders(order):
    row = SPEC.rows["cg_db"]
    values = {"tt": 12.5, "ss_hot": 11.2}
    assert sizing.worst({name: values[name] for name in order}, row) == ("ss_hot", 11.2)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_corner_of_a_maximum_row_in_both_orders(order):
    row = SPEC.rows["core_current_ma"]
    values = {"tt": 1.7, "ff_cold": 2.1}
    assert sizing.worst({name: values[name] for name in order}, row) == ("ff_cold", 2.1)


def test_no_corner_figures_fail():
    with pytest.raises(sizing.SizingError):
        sizing.worst({}, SPEC.rows["cg_db"])


# BIAS LAWS

def test_laws_give_their_corner_currents():
    assert sizing.corner_current("fixed", 2e-3, 1000, 900, None, 0) == 2e-3
    assert sizing.corner_current("resistor", 2e-3, 1000, 900, None, 0) == pytest.approx(2e-3 * 1000 / 900)
    assert sizing.corner_current("gm", 2e-3, 1000, 800, lambda target: target / 10, 0.01) == pytest.approx(
        0.01 * 1000 / 800 / 10)


def test_unknown_law_fails():
    with pytest.raises(sizing.SizingError, match="unknown bias law"):
        sizing.corner_current("nolaw", 2e-3, 1000, 900, None, 0)


# IIP3 MODEL, AGAINST CLOSED FORMS

def test_iip3_of_a_cubic_matches_its_closed_form():
    # i = a1 v + a3 v^3 alone: A^2 = 4/3 |a1/a3|, P = A^2 / 200 ohm
    a1, a3 = 0.012, -0.03
    expected = 10 * math.log10(4 / 3 * 0.4 / 200 / 1e-3)
    assert sizing.iip3_dbm(a1, a3, 500.0, 0.0, 0.5) == pytest.approx(expected, abs=1e-9)
    assert sizing.iip3_dbm(-a1, -a3, 500.0, 0.0, 0.5) == pytest.approx(expected, abs=1e-9)


def test_output_term_in_phase_lowers_iip3_and_opposed_raises_it():
    a1, a3, b1, k = 0.012, -0.03, 500.0, 0.55
    alone = sizing.iip3_dbm(a1, a3, b1, 0.0, k)
    # an output term equal to the input term doubles the cubic, 3 dB lower; opposed, it cancels
    b3 = a3 / a1 * b1 / (k ** 2 * a1 ** 2)
    assert sizing.iip3_dbm(a1, a3, b1, b3, k) == pytest.approx(alone - 10 * math.log10(2), abs=1e-9)
    assert sizing.iip3_dbm(a1, a3, b1, -b3, k) == math.inf


def test_output_cubic_of_an_odd_node_matches_its_closed_form():
    # sink(u) = g1 u + g3 u^3 on each side, no pair term: v_d = d with i = g1 d + g3 d^3 / 4
    g1, g3, step = 2e-3, 0.05, 0.02
    offsets = step * np.arange(-3, 4)
    b1, b3 = sizing.output_cubic(g1 + 3 * g3 * offsets ** 2, np.zeros(7), step)
    assert b1 == pytest.approx(1 / g1, rel=1e-9)
    assert b3 == pytest.approx(-(g3 / 4) / g1 ** 4, rel=1e-6)


def test_output_cubic_of_an_even_node_matches_its_closed_form():
    # sink(u) = g1 u + g2 u^2: the tail holds the sum, so the common mode sits at
    # -g2 d^2 / (4 g1) and the difference gains -g2^2 d^3 / (2 g1)
    g1, g2, step = 2e-3, 0.01, 0.02
    offsets = step * np.arange(-3, 4)
    b1, b3 = sizing.output_cubic(g1 + 2 * g2 * offsets, np.zeros(7), step)
    assert b3 == pytest.approx((g2 ** 2 / (2 * g1)) / g1 ** 4, rel=0.02)   # leading order only


def test_pair_term_acts_on_the_difference_only():
    g1, gds, step = 2e-3, 1e-3, 0.02
    b1, _ = sizing.output_cubic(np.full(7, g1), np.full(7, gds), step)
    assert b1 == pytest.approx(1 / (g1 + gds), rel=1e-9)


class SquareLaw:
    """I = K (V_SG - V_t)^2 above threshold, standing in for the tables."""

    def __init__(self, k, v_t):
        self.k, self.v_t = k, v_t

    def current(self, curve, v_sg):
        return self.k * max(v_sg - self.v_t, 0.0) ** 2


def test_input_cubic_of_a_square_law_pair_matches_its_closed_form():
    # i_od = sqrt(2 K I_T) v (1 - K v^2 / (4 I_T)), so a3 / a1 = -K / (4 I_T)
    k, v_t, half = 0.05, 0.4, 1e-3
    v_sg = v_t + math.sqrt(half / k)
    a1, a3 = sizing.input_cubic(SquareLaw(k, v_t), None, v_sg, half)
    assert abs(a1) == pytest.approx(math.sqrt(2 * k * 2 * half), rel=1e-4)
    assert a3 / a1 == pytest.approx(-k / (4 * 2 * half), rel=1e-3)


# RPPD LOAD

def test_rppd_at_tt_matches_its_closed_form(tmp_path):
    # 260 ohm/sq over W + 6 nm, and 35 ohm um of head resistance at each end
    load = rppd.measure("tt", None, 27, 2.0, tmp_path)
    expected = 260 * 3.97 / 2.006 + 2 * 35 / 2.0
    assert load.resistance(3.97) == pytest.approx(expected, rel=0.01)
    assert load.length(load.resistance(7.5)) == pytest.approx(7.5)


def test_rppd_corners_order_as_the_kit_sets_them(tmp_path):
    low = rppd.measure("ss_hot", "bcs", 125, 2.0, tmp_path)
    high = rppd.measure("ff_cold", "wcs", -40, 2.0, tmp_path)
    assert low.resistance(10) < high.resistance(10)


def test_rppd_printout_garbled_or_short_fails():
    with pytest.raises(rppd.ResistorError):
        rppd.read_resistances("r_1_ohm = 100\nr_2_ohm = nonsense\n", 2)
    with pytest.raises(rppd.ResistorError):
        rppd.read_resistances("r_1_ohm = 100\n", 2)
    with pytest.raises(rppd.ResistorError):
        rppd.read_resistances("r_1_ohm = 100\nr_2_ohm = -5\n", 2)


def test_rppd_off_its_line_fails():
    with pytest.raises(rppd.ResistorError, match="on the line"):
        rppd.fit("tt", 2.0, (4.0, 16.0, 10.0), (550.0, 2100.0, 1400.0))


def test_unknown_rppd_corner_fails():
    with pytest.raises(rppd.ResistorError):
        rppd.section("nokit")


# SEARCH

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if not (TABLES / "index.json").is_file():
        pytest.fail("no device tables; run make tables")
    return sizing.load_model(SPEC, TABLES, tmp_path_factory.mktemp("size"))


def test_same_seed_gives_the_same_sizing_file(model):
    first = sizing.size(model, seed=3, generations=2, population=3, laws=("fixed",))
    second = sizing.size(model, seed=3, generations=2, population=3, laws=("fixed",))
    assert sizing.sizing_text(first) == sizing.sizing_text(second)
    assert sizing.report_text(first, SPEC, sizing.MARGINS, "t") == sizing.report_text(second, SPEC,
                                                                                      sizing.MARGINS, "t")


def test_unreachable_gain_names_the_row_and_its_best_figure(tmp_path, capsys):
    limits = CASES / "limits_unreachable_gain.toml"
    out = tmp_path / "swgm_core.toml"
    code = sizing.main(["--limits", str(limits), "--tables", str(TABLES), "--run", str(tmp_path / "run"),
                        "--out", str(out), "--report", str(tmp_path / "window.rst"), "--schematic", "none",
                        "--generations", "2", "--population", "3", "--laws", "fixed"])
    error = capsys.readouterr().err
    assert code == 1
    assert not out.exists()
    assert "cg_db fails at" in error and "best figure" in error
    assert "Failing rows" in (tmp_path / "window.rst").read_text()


def test_unknown_law_on_the_command_line_fails(tmp_path, capsys):
    code = sizing.main(["--laws", "fixed,nolaw", "--run", str(tmp_path), "--out", str(tmp_path / "s.toml"),
                        "--report", str(tmp_path / "r.rst"), "--schematic", "none"])
    assert code == 1
    assert "unknown bias law" in capsys.readouterr().err


def test_committed_sizing_reloads_through_the_model(model):
    """The committed sizing file, evaluated again, keeps its law's score and its bias."""
    candidate, law, bias = sizing.read_sizing(ROOT / "design" / "swgm_core.toml")
    evaluation = model.evaluate(candidate, law)
    assert evaluation.score >= 0
    for name, point in evaluation.points.items():
        for key in ("vb", "vlol", "vbleed", "vbleed_low"):
            assert getattr(point, key) == pytest.approx(bias[name][key], abs=1e-4)


def test_sizing_file_without_bias_fails(tmp_path):
    path = tmp_path / "swgm_core.toml"
    path.write_text((CASES / "swgm_core_small.toml").read_text())
    with pytest.raises(sizing.SizingError, match="not a sizing"):
        sizing.read_sizing(path)



@pytest.mark.parametrize("extracted, schematic", [(11.2, 11.5), (11.5, 11.2)])
def test_gain_row_takes_the_worse_device_form_in_both_orders(extracted, schematic):
    held = point("ss_hot", cg_db=extracted)
    held.cg_schematic_db = schematic
    held.cg_schematic_low_db = schematic + (0.45 if schematic < extracted else 0.2)
    assert held.cg_held_db == 11.2
    # the extracted drop is 0.3 dB
    assert held.drop_held_db == pytest.approx(0.45 if schematic < extracted else 0.3)
