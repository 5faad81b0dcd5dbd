import cmath
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmos import equations
from ilmos.diffusion import Junction
from ilmos.equations import Bleed, Device, EquationError
from ilmos.tables.lookup import OutsideGrid, Tables
from ilmos.tables.sweep import TableError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# Section III of the paper: V_OV 95 mV, C_P 710 fF from the extracted layout, I_B 1.9 mA
V_OV, C_P, I_B = 0.095, 710e-15, 1.9e-3

# Section II.E and Table 1: g_m0 12.5 mS, Z_s 10 kohm || 0.13 pF, 5 % mismatch
G_M0, R_S, C_S = 12.5e-3, 10e3, 0.13e-12
G_HIGH, G_LOW = G_M0 * 1.025, G_M0 * 0.975


# CHECKS SHARED WITH THE PLANTED-BUG TESTS
# Each takes the module, so that tests/test_equation_faults.py can run it on a
# patched copy and expect it to fail.

def check_edges(module):
    # (22): 0.095 V x 710e-15 F / 1.9e-3 A = 6.745e-14 / 1.9e-3 = 35.5 ps
    # (20), alpha 0.9: K = 0.95 mA / (0.095 V)^2 = 0.10526 A/V^2, and
    # 0.9/0.1 / 0.095 V x 710e-15 F / (2 x 0.10526 A/V^2) = 9 x 35.5 ps = 319.5 ps
    edges = module.tail_edges(V_OV, C_P, I_B, alpha=0.9)
    assert edges.turn_on == pytest.approx(35.5e-12, rel=1e-9)
    assert edges.turn_off == pytest.approx(319.5e-12, rel=1e-9)


def check_mcmrr_sign(module):
    # Z_s at 1 GHz: omega R C = 2 pi 1e9 x 1e4 x 1.3e-13 = 8.1681, so
    # Z_s = 1e4 / (1 + j 8.1681) = 147.670 - j 1206.190 ohm.
    # g_m1 = 12.8125 mS and g_m2 = 12.1875 mS: g_m1 + g_m2 = 25 mS, 4 g_m1 g_m2 = 0.62461 mS^2/mS,
    # numerator 0.025 + 0.00062461 (147.670 - j 1206.190) = 0.117236 - j 0.753398 S,
    # denominator 2 (g_m1 - g_m2) = 1.25 mS, MCMRR = 93.789 - j 602.718, |MCMRR| 609.97 (55.71 dB).
    z_s = module.source_impedance(R_S, C_S, 1e9)
    assert z_s == pytest.approx(147.6701 - 1206.1900j, abs=1e-3)
    above = module.pair_mcmrr(G_HIGH, G_LOW, z_s)
    below = module.pair_mcmrr(G_LOW, G_HIGH, z_s)
    assert above == pytest.approx(93.7889 - 602.7181j, abs=1e-3)
    assert below == pytest.approx(-above, rel=1e-12)
    assert 20 * math.log10(abs(above)) == pytest.approx(55.706, abs=0.001)


def check_mixer_level(module):
    z_s = module.source_impedance(R_S, C_S, 1e9)
    pair = module.pair_mcmrr(G_HIGH, G_LOW, z_s)
    matched = (G_M0, G_M0)
    assert module.mixer_mcmrr((G_HIGH, G_LOW), matched, z_s) == pytest.approx(2 * pair, rel=1e-12)
    assert module.mixer_mcmrr(matched, (G_HIGH, G_LOW), z_s) == pytest.approx(-2 * pair, rel=1e-12)
    assert module.mixer_mcmrr((G_HIGH, G_LOW), (G_LOW, G_HIGH), z_s) == pytest.approx(pair, rel=1e-12)
    # the sampled form, with real admittances, is the same function
    sampled = module.mixer_mcmrr_array([G_HIGH, G_M0], [G_LOW, G_M0], [G_M0, G_HIGH], [G_M0, G_LOW], z_s)
    assert sampled == pytest.approx([2 * pair, -2 * pair], rel=1e-12)



def check_drain_charge(module):
    """On a real Z_s with real admittances a g_m mismatch leaks at 0 degrees, and more channel
    charge on M1, against its V_SG or against the tail node's swing, at -90 degrees."""
    omega = 2 * math.pi * 1.03e9
    real = [np.array([G_M0])] * 4
    zero = [np.zeros(1)] * 4
    one = [np.array([1e-15]), np.zeros(1), np.zeros(1), np.zeros(1)]
    g_m = module.mixer_mcmrr_drains([np.array([G_HIGH]), np.array([G_LOW])] + real[2:],
                                    [np.array([G_HIGH]), np.array([G_LOW])] + real[2:], zero, zero, zero, R_S, omega)
    assert math.degrees(cmath.phase(1 / g_m[0])) == pytest.approx(0.0, abs=1e-9)
    for charges in ((one, zero), (zero, one)):
        leak = 1 / module.mixer_mcmrr_drains(real, real, zero, *charges, R_S, omega)[0]
        assert math.degrees(cmath.phase(leak)) == pytest.approx(-90.0, abs=1e-9)


# EDGES (20) AND (22)

def test_edges_of_section_three():
    check_edges(equations)


@pytest.mark.parametrize("alpha", [0.5, 0.8, 0.9, 0.95])
def test_turn_off_time_is_alpha_over_one_minus_alpha_times_turn_on_time(alpha):
    edges = equations.tail_edges(V_OV, C_P, I_B, alpha)
    assert edges.turn_off == pytest.approx(alpha / (1 - alpha) * edges.turn_on, rel=1e-12)


def test_edge_functions_named_by_edge():
    k = equations.square_law_k(I_B / 2, V_OV)
    assert equations.turn_on_time(V_OV, C_P, I_B) == pytest.approx(35.5e-12, rel=1e-9)
    assert equations.turn_off_time(V_OV, C_P, k) == pytest.approx(319.5e-12, rel=1e-9)


def test_turn_off_is_the_slow_edge():
    edges = equations.tail_edges(V_OV, C_P, I_B)
    assert edges.turn_off > edges.turn_on


def test_square_law_k_of_one_device():
    assert equations.square_law_k(0.95e-3, 0.095) == pytest.approx(0.95e-3 / 0.009025)


def test_tau_equals_the_fast_edge_in_square_law():
    # g_m0 = 2 I_D / V_OV = 2 x 0.95 mA / 95 mV = 20 mS, tau = 710 fF / 20 mS = 35.5 ps
    assert equations.tail_time_constant(C_P, 2 * 0.95e-3 / V_OV) == pytest.approx(35.5e-12)


@pytest.mark.parametrize("alpha, fails", [(0.999999, False), (1.0, True), (1e-9, False), (0.0, True)])
def test_alpha_range(alpha, fails):
    if fails:
        with pytest.raises(EquationError, match="alpha"):
            equations.tail_edges(V_OV, C_P, I_B, alpha)
    else:
        assert equations.tail_edges(V_OV, C_P, I_B, alpha).turn_off > 0


@pytest.mark.parametrize("name, arguments", [
    ("C_P", (V_OV, -1e-15, I_B)), ("C_P", (V_OV, 0.0, I_B)), ("V_OV", (-0.095, C_P, I_B)),
    ("I_B", (V_OV, C_P, 0.0)), ("C_P", (V_OV, float("nan"), I_B)), ("C_P", (V_OV, "710f", I_B)),
    ("V_OV", (True, C_P, I_B)), ("I_B", (V_OV, C_P, float("inf"))),
])
def test_bad_edge_inputs_fail(name, arguments):
    with pytest.raises(EquationError, match=name):
        equations.tail_edges(*arguments)


# RESET-AWARE EDGES

def test_dead_time_closed_form():
    # 0.5 V lift of 300 fF at 2 mA: 75 ps, and cos(pi x 75 ps x 1 GHz) = cos(0.23562) = 0.97237
    t_d = equations.dead_time(300e-15, 1.0, 0.5, 2e-3)
    assert t_d == pytest.approx(75e-12)
    assert equations.dead_time_factor(t_d, 1e9) == pytest.approx(0.972370, abs=1e-6)


@pytest.mark.parametrize("v_rst, fails", [(0.999999, False), (1.0, True), (1.1, True)])
def test_reset_level_must_lie_below_the_on_level(v_rst, fails):
    if fails:
        with pytest.raises(EquationError, match="V_RST"):
            equations.dead_time(300e-15, 1.0, v_rst, 2e-3)
    else:
        assert equations.dead_time(300e-15, 1.0, v_rst, 2e-3) > 0


@pytest.mark.parametrize("t_dead, fails", [(0.4999999e-9, False), (0.5e-9, True), (-1e-15, True)])
def test_dead_time_factor_range(t_dead, fails):
    if fails:
        with pytest.raises(EquationError, match="t_d"):
            equations.dead_time_factor(t_dead, 1e9)
    else:
        assert equations.dead_time_factor(t_dead, 1e9) > 0


def test_reset_turn_off_becomes_equation_twenty_without_reset():
    slow = equations.tail_edges(V_OV, C_P, I_B).turn_off
    assert equations.reset_turn_off_time(V_OV, C_P, I_B, 1e-9 * I_B) == pytest.approx(slow, rel=1e-4)


def test_reset_turn_off_with_a_strong_reset():
    # the reset alone moves C_P by alpha V_OV: 0.9 x 95 mV x 710 fF / 1 A
    assert equations.reset_turn_off_time(V_OV, C_P, I_B, 1.0) == pytest.approx(
        0.9 * V_OV * C_P / 1.0, rel=1e-3)


def test_reset_shortens_the_turn_off():
    with_reset = equations.reset_edges(V_OV, C_P, I_B, 0.5e-3, 1.0, 0.8)
    assert with_reset.turn_off < equations.tail_edges(V_OV, C_P, I_B).turn_off
    assert with_reset.turn_on == pytest.approx(C_P * 0.2 / I_B)


# SWITCHING INSTANT (3)

def test_switching_instant_pmos_form():
    # first-cut bench: |V_th3| 0.427 V, V_swing 0.74 V over a 100 ps edge
    t_1 = equations.switching_instant(0.427, 0.74, 0.74 / 100e-12)
    assert t_1 == pytest.approx((0.427 - 0.37) / 7.4e9)
    assert equations.conversion_coefficient(t_1, 1e9) == pytest.approx(math.cos(2 * math.pi * 1e9 * t_1))


@pytest.mark.parametrize("v_swing, says", [
    (0.854000001, "above 2 \\|V_th3\\|"), (0.427, "never turns on"), (0.3, "never turns on"),
])
def test_switching_instant_outside_off_overlap_fails(v_swing, says):
    with pytest.raises(EquationError, match=says):
        equations.switching_instant(0.427, v_swing, 7.4e9)


def test_switching_instant_at_the_edges_of_its_range():
    assert equations.switching_instant(0.427, 0.854, 7.4e9) == 0
    assert equations.switching_instant(0.427, 0.427000001, 7.4e9) > 0


@pytest.mark.parametrize("t_1, fails", [(0.2499999e-9, False), (0.25e-9, True), (-1e-15, True)])
def test_switching_instant_within_a_quarter_period(t_1, fails):
    if fails:
        with pytest.raises(EquationError, match="t_1"):
            equations.conversion_coefficient(t_1, 1e9)
    else:
        assert equations.conversion_coefficient(t_1, 1e9) > 0


def test_second_switching_instant_closed_form():
    # 1 GHz: t_2 = 500 ps - 7.7 ps = 492.3 ps
    assert equations.second_switching_instant(7.7e-12, 1e9) == pytest.approx(492.3e-12)


@pytest.mark.parametrize("t_1, f_lo, says", [
    (0.25e-9, 1e9, "t_1"), (-1e-15, 1e9, "t_1"), ("7.7p", 1e9, "t_1"), (None, 1e9, "t_1"),
    (7.7e-12, 0.0, "f_LO"), (7.7e-12, float("inf"), "f_LO"),
])
def test_second_switching_instant_outside_its_range_fails(t_1, f_lo, says):
    with pytest.raises(EquationError, match=says):
        equations.second_switching_instant(t_1, f_lo)


def test_second_switching_instant_just_inside_a_quarter_period():
    assert equations.second_switching_instant(0.2499999e-9, 1e9) == pytest.approx(0.2500001e-9)


@pytest.mark.parametrize("t_1", [0.0, 7.7e-12, 30e-12, 0.2e-9])
def test_pair_conducts_from_t_1_to_t_2(t_1):
    # a pulse of width w and its negated copy half a period later give sin(pi f_LO w)
    # of the square wave's fundamental
    width = equations.second_switching_instant(t_1, 1e9) - t_1
    assert equations.commutation_factor(1e9, t_1=t_1) == pytest.approx(math.sin(math.pi * 1e9 * width))


# CONVERSION GAIN (1)

def test_ideal_gain_and_output_resistance():
    # first cut: 11.97 mS, R_L 549.6 ohm, r_o 1217 ohm gives 379 ohm and (2/pi) x 11.97 mS x 379 ohm
    gain = equations.conversion_gain(11.97e-3, 549.6, 1e9, g_ds=1 / 1216.58)
    load = 549.6 * 1216.58 / (549.6 + 1216.58)
    assert gain.ideal == pytest.approx(2 / math.pi * 11.97e-3 * 549.6)
    assert gain.load == pytest.approx(load / 549.6)
    assert gain.commutation == pytest.approx(1.0, abs=1e-12)
    assert gain.linear == pytest.approx(2 / math.pi * 11.97e-3 * load)


def test_bleed_conductance_joins_the_load():
    gain = equations.conversion_gain(12e-3, 1000.0, 1e9, g_ds=0.5e-3, g_if=0.5e-3)
    assert gain.load == pytest.approx(0.5)


@pytest.mark.parametrize("t_1", [0.0, 7.7e-12, 30e-12])
def test_commutation_without_tail_is_c(t_1):
    assert equations.commutation_factor(1e9, t_1=t_1) == pytest.approx(math.cos(2 * math.pi * 1e9 * t_1))


def test_dead_time_alone_costs_its_cosine():
    assert equations.commutation_factor(1e9, t_dead=75e-12) == pytest.approx(math.cos(math.pi * 75e-12 * 1e9))


def test_dead_time_and_instant_shorten_one_pulse():
    # the pulse runs from t_1 + t_d to T/2 - t_1, so its fundamental is cos(2 pi f t_1 + pi f t_d)
    assert equations.commutation_factor(1e9, t_1=10e-12, t_dead=75e-12) == pytest.approx(
        math.cos(2 * math.pi * 1e9 * 10e-12 + math.pi * 1e9 * 75e-12))


def numeric_commutation(f_lo, t_1, tau, samples=1 << 18):
    """Pair A sampled over one period by the midpoint rule: on from t_1 to T/2 - t_1, then
    1/(1 + s/tau) until it turns on again."""
    period = 1 / f_lo
    t = (np.arange(samples) + 0.5) * period / samples
    on, off = t_1, period / 2 - t_1
    g = np.where((t >= on) & (t < off), 1.0, 0.0)
    after = np.where(t >= off, t - off, t + period - off)
    g = np.where(g > 0, g, 1 / (1 + after / tau))
    fundamental = 2 / period * np.sum(g * np.exp(-2j * np.pi * f_lo * t)) * period / samples
    return 2 * abs(fundamental) / (4 / math.pi)


@pytest.mark.parametrize("tau, t_1", [(12.7e-12, 0.0), (35e-12, 7.7e-12), (60e-12, 20e-12)])
def test_turn_off_tail_against_a_sampled_waveform(tau, t_1):
    assert equations.commutation_factor(1e9, t_1=t_1, tau=tau) == pytest.approx(
        numeric_commutation(1e9, t_1, tau), rel=1e-6)


def test_tail_loss_of_the_first_cut():
    # 152 fF / 11.97 mS = 12.7 ps at 1 GHz; the bench script of issue 9 printed 0.54 dB
    loss = -20 * math.log10(equations.commutation_factor(1e9, tau=152.3e-15 / 11.97e-3))
    assert loss == pytest.approx(0.54, abs=0.005)


def test_slow_tail_closed_form():
    # For tau far above the period the off pair's g_m is 1 - s/tau for the whole half
    # period, so the pair difference over the first half is t/tau, whose fundamental is
    # (T/tau) sqrt(1 + 4/pi^2)/pi against 4/pi.
    period, tau = 1e-9, 1e-6
    expected = period * math.sqrt(1 + 4 / math.pi ** 2) / (4 * tau)
    assert equations.commutation_factor(1 / period, tau=tau) == pytest.approx(expected, rel=2e-3)


def test_tail_loss_depends_on_tau_over_period_only():
    assert equations.commutation_factor(0.5e9, tau=12.7e-12) == pytest.approx(
        equations.commutation_factor(1e9, tau=6.35e-12), rel=1e-12)


def test_weak_reset_tail_is_the_hyperbolic_tail():
    assert equations.commutation_factor(1e9, tau=35e-12, reset_ratio=1e-8) == pytest.approx(
        equations.commutation_factor(1e9, tau=35e-12), rel=1e-4)


def test_strong_reset_removes_the_tail():
    assert equations.commutation_factor(1e9, tau=35e-12, reset_ratio=1e6) == pytest.approx(1.0, abs=1e-3)


def test_reset_tail_lies_between():
    plain = equations.commutation_factor(1e9, tau=35e-12)
    reset = equations.commutation_factor(1e9, tau=35e-12, reset_ratio=0.25)
    assert plain < reset < 1


@pytest.mark.parametrize("arguments, says", [
    ({"t_1": 0.2e-9, "t_dead": 0.1e-9}, "never conducts"),
    ({"reset_ratio": 0.5}, "needs the pair's tau"),
    ({"tau": -1e-12}, "tau"),
    ({"t_dead": -1e-12}, "t_d"),
])
def test_bad_commutation_fails(arguments, says):
    with pytest.raises(EquationError, match=says):
        equations.commutation_factor(1e9, **arguments)


def test_commutation_just_inside_the_conducting_limit():
    assert equations.commutation_factor(1e9, t_1=0.2e-9, t_dead=0.0999e-9) > 0


# TAIL CAPACITANCE FROM THE TABLES

@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    return Tables(TABLES)


PAIR = Device(w_um=160.0, l_um=0.13, v_gs=0.5686, v_ds=0.4459, v_sb=0.2014)
TAIL = Device(w_um=80.0, l_um=0.13, v_gs=0.74, v_ds=0.2014, v_sb=0.0)
# the first cut's diffusions as the layout draws them: pair sources on 16 shared strips of
# 5 um by 0.38 um, the tail drain on 8 (ilmos.diffusion)
PAIR_SOURCE = Junction(area_um2=30.4, sti_um=12.16, gate_um=160.0)
TAIL_DRAIN = Junction(area_um2=15.2, sti_um=6.08, gate_um=80.0)
LONE = {"source": Junction(1.7, 5.68, 5.0), "drain": Junction(1.7, 5.68, 5.0)}


def c_p(tables, corner="tt", pair=PAIR, tail=TAIL, wiring=0.0, form="schematic",
        source=PAIR_SOURCE, drain=TAIL_DRAIN):
    at_pair = equations.device_at(tables, corner, 27, pair)
    at_tail = equations.device_at(tables, corner, 27, tail)
    return equations.tail_capacitance(at_pair, at_tail, pair.w_um, tail.w_um, source, drain, wiring, form)


def test_tail_capacitance_sums_the_parts(tables):
    source = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.4459, v_sb=0.2014, v_gs=0.5686)
    drain = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.2014, v_sb=0.0, v_gs=0.74)
    junction_s = 30.4 * source["csb_junc_area"] + 12.16 * source["csb_junc_sti"] + 160 * source["csb_junc_gate"]
    junction_d = 15.2 * drain["cdb_junc_area"] + 6.08 * drain["cdb_junc_sti"] + 80 * drain["cdb_junc_gate"]
    expected = (2 * (160 * (source["css_intr"] + source["cgs_ovl"]) + junction_s)
                + 80 * (drain["cdd_intr"] + drain["cgd_ovl"]) + junction_d + 94e-15)
    assert c_p(tables, wiring=94e-15) == pytest.approx(expected)


def test_lone_finger_geometry_gives_the_totals(tables):
    # 32 lone fingers of 5 um carry the sweep's own diffusions, so the parts add up to the
    # tables' totals
    source = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.4459, v_sb=0.2014, v_gs=0.5686)
    drain = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.2014, v_sb=0.0, v_gs=0.74)
    lone = c_p(tables, source=LONE["source"] * 32, drain=LONE["drain"] * 16)
    assert lone == pytest.approx(2 * 160 * source["css_total"] + 80 * drain["cdd_total"], rel=1e-6)


def test_shared_diffusions_lower_the_first_cut_c_p(tables):
    # the shared strips carry 30.4 pm2 of source against 54.4 pm2 for 32 lone fingers, so
    # the drawn C_P sits some 50 to 70 fF below the lone-finger figure
    lone = c_p(tables, source=LONE["source"] * 32, drain=LONE["drain"] * 16)
    drawn = c_p(tables)
    assert 50e-15 < lone - drawn < 70e-15


def test_junction_sides_differ(tables):
    # the source junction sits at V_SB and the drain junction at V_SB + V_DS, so reading one
    # side's parts for the other moves C_P
    at_tail = equations.device_at(tables, "tt", 27, TAIL)
    drain = equations.junction_capacitance(at_tail, "drain", TAIL_DRAIN)
    as_source = equations.junction_capacitance(at_tail, "source", TAIL_DRAIN)
    assert abs(as_source / drain - 1) > 0.05


def test_extracted_form_is_lower(tables):
    # the kit's post-layout form leaves the gate fringe to the extraction
    assert c_p(tables, form="extracted") < 0.85 * c_p(tables)


def test_tail_capacitance_carries_the_overlaps(tables):
    # design review R24: the overlaps are more than a quarter of C_P
    total = c_p(tables)
    source = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.4459, v_sb=0.2014, v_gs=0.5686)
    assert 2 * 160 * source["cgs_ovl"] > 0.25 * total


@pytest.mark.parametrize("pair_w, tail_w, says", [(-160.0, 80.0, "pair W"), (160.0, 0.0, "tail W")])
def test_bad_widths_fail(tables, pair_w, tail_w, says):
    source = equations.device_at(tables, "tt", 27, PAIR)
    with pytest.raises(EquationError, match=says):
        equations.tail_capacitance(source, source, pair_w, tail_w, PAIR_SOURCE, TAIL_DRAIN)


@pytest.mark.parametrize("source, drain, says", [
    (TAIL_DRAIN, TAIL_DRAIN, "80 um of gate edge where the device is 160 um"),
    (PAIR_SOURCE, PAIR_SOURCE, "160 um of gate edge where the device is 80 um"),
    (Junction(-1.0, 12.16, 160.0), TAIL_DRAIN, "junction area"),
])
def test_wrong_diffusion_fails(tables, source, drain, says):
    with pytest.raises(EquationError, match=says):
        c_p(tables, source=source, drain=drain)


def test_unknown_form_and_side_fail(tables):
    with pytest.raises(EquationError, match="form must be"):
        c_p(tables, form="layout")
    at_pair = equations.device_at(tables, "tt", 27, PAIR)
    with pytest.raises(EquationError, match="side must be"):
        equations.node_capacitance(at_pair, "gate", 160.0, PAIR_SOURCE)


def test_negative_wiring_fails(tables):
    with pytest.raises(EquationError, match="wiring"):
        c_p(tables, wiring=-1e-15)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        c_p(Tables(tmp_path))


def test_tables_of_another_kit_fail(tmp_path):
    index = json.loads((TABLES / "index.json").read_text())
    index["kit"] = "nokit"
    (tmp_path / "index.json").write_text(json.dumps(index))
    with pytest.raises(TableError, match="nokit"):
        Tables(tmp_path)


def test_corner_not_in_the_tables_fails(tables):
    with pytest.raises(TableError, match="unknown corner"):
        c_p(tables, corner="nocorner")


# MCMRR (23)

def test_mcmrr_at_the_figure_seven_point():
    check_mcmrr_sign(equations)


def test_mcmrr_sign_follows_the_stronger_device():
    z_s = equations.source_impedance(R_S, C_S, 1e9)
    assert equations.pair_mcmrr(G_HIGH, G_LOW, z_s).real > 0
    assert equations.pair_mcmrr(G_LOW, G_HIGH, z_s).real < 0


def test_mcmrr_falls_with_frequency():
    values = [abs(equations.pair_mcmrr(G_HIGH, G_LOW, equations.source_impedance(R_S, C_S, f)))
              for f in (0.1e9, 0.5e9, 1e9, 2e9)]
    assert values == sorted(values, reverse=True)


def test_mixer_level_factors():
    check_mixer_level(equations)


def test_drain_charge_leaks_in_quadrature():
    check_drain_charge(equations)


def test_independent_mismatch_in_both_pairs_gives_root_two():
    # equal sigma in both pairs: the rms leak of the mixer is sqrt(2)/2 of one pair's,
    # so its MCMRR is sqrt(2) times (23) at one sigma
    z_s = equations.source_impedance(R_S, C_S, 1e9)
    draws = np.random.default_rng(1).normal(0.0, 0.025, size=(20000, 2))
    mixer = [1 / equations.mixer_mcmrr((G_M0 * (1 + a), G_M0 * (1 - a)), (G_M0 * (1 + b), G_M0 * (1 - b)), z_s)
             for a, b in draws]
    single = [1 / equations.pair_mcmrr(G_M0 * (1 + a), G_M0 * (1 - a), z_s) for a in draws[:, 0]]
    ratio = math.sqrt(np.mean(np.abs(single) ** 2) / np.mean(np.abs(mixer) ** 2))
    assert ratio == pytest.approx(math.sqrt(2), rel=0.02)


def test_matched_pair_has_no_finite_mcmrr():
    with pytest.raises(EquationError, match="no finite"):
        equations.pair_mcmrr(G_M0, G_M0, 100.0)
    with pytest.raises(EquationError, match="no finite"):
        equations.mixer_mcmrr((G_HIGH, G_LOW), (G_HIGH, G_LOW), 100.0)


@pytest.mark.parametrize("r_s, c_s, says", [(10e3, -1e-30, "C_s"), (0.0, 0.13e-12, "R_s"),
                                            (float("nan"), 0.13e-12, "R_s")])
def test_bad_source_impedance_fails(r_s, c_s, says):
    with pytest.raises(EquationError, match=says):
        equations.source_impedance(r_s, c_s, 1e9)


def test_source_impedance_without_capacitance():
    assert equations.source_impedance(10e3, 0.0, 1e9) == 10e3


@pytest.mark.parametrize("z_s", [complex(-1, 5), complex("nan"), "10k"])
def test_bad_tail_impedance_fails(z_s):
    with pytest.raises(EquationError, match="Z_s"):
        equations.pair_mcmrr(G_HIGH, G_LOW, z_s)


def test_negative_transconductance_fails():
    with pytest.raises(EquationError, match="g_m2"):
        equations.pair_mcmrr(G_HIGH, -G_LOW, 100.0)


# FLICKER NOISE

def test_flicker_psd_closed_form():
    # first-cut pair with the fitted pMOS Kf:
    # 1.174e-23 / (17.525e-3 F/m^2 x 160 um x 0.13 um x 1 kHz) = 3.2208e-14 V^2/Hz
    assert equations.flicker_psd(1.174e-23, 17.525e-3, 160e-6, 0.13e-6, 1e3) == pytest.approx(
        3.2208e-14, rel=1e-4)


def test_duty_of_equation_five():
    # V_th 0.43 V, V_DDLO 0.7 V, S 6e9 V/s at 1 GHz: 1/2 - (0.86 - 0.7)/(6e9 x 1e-9) = 0.47333
    assert equations.transconductor_duty(0.43, 0.7, 6e9, 1e9) == pytest.approx(0.5 - 0.16 / 6.0)
    # a positive V_os3 of 20 mV widens the pulse, (10)
    assert equations.transconductor_duty(0.43, 0.7, 6e9, 1e9, v_os3=0.02) == pytest.approx(0.5 - 0.12 / 6.0)


def test_duty_in_on_overlap_fails():
    with pytest.raises(EquationError, match="above 2"):
        equations.transconductor_duty(0.43, 0.7, 6e9, 1e9, v_os3=0.09)


def test_corner_without_bleed_is_equation_nineteen():
    kf, c_ox, w, l = 4.5e-25, 8.6e-3, 210e-6, 0.18e-6
    g_m0, r_s, r_l, gamma, temperature_k = 11e-3, 50.0, 800.0, 1.9, 300.0
    duty = equations.transconductor_duty(0.43, 0.7, 6e9, 1e9)
    folding = equations.noise_folding((0.43 - 0.35) / 6e9, 1e9)
    thermal = equations.thermal_output(g_m0, r_s, r_l, folding, gamma)
    at_1hz = equations.output_flicker(1.0, g_m0, duty, kf, c_ox, w, l)
    typed = (kf / (c_ox * w * l) * g_m0 ** 2 * duty ** 2
             / (equations.BOLTZMANN * temperature_k
                * (folding * g_m0 ** 2 * r_s + 2 * gamma * g_m0 * folding + 1 / r_l)))
    assert equations.flicker_corner(at_1hz, thermal, temperature_k) == pytest.approx(typed, rel=1e-12)


def test_bleed_adds_its_own_flicker():
    # R15: two bleeds, each g_m^2 Kf_n / (C_ox W L f), unswitched
    bleed = Bleed(g_m=3e-3, kf=2e-24, c_ox=1.5e-2, w=20e-6, l=1e-6)
    without = equations.output_flicker(1e3, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6)
    with_bleed = equations.output_flicker(1e3, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6, bleed=bleed)
    assert with_bleed - without == pytest.approx(2 * 9e-6 * 2e-24 / (1.5e-2 * 20e-6 * 1e-6 * 1e3), rel=1e-9)


def test_flicker_is_one_over_f():
    ratio = (equations.output_flicker(1e3, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6)
             / equations.output_flicker(1e4, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6))
    assert ratio == pytest.approx(10.0)


def test_switch_terms_closed_form():
    # (14): 2 x 10 uA / (6e9 V/s x 1 ns) = 3.333 uS
    assert equations.switch_offset_term(10e-6, 6e9, 1e9) == pytest.approx(2 * 10e-6 / 6.0)
    # (15): 0.47 x (12.8 - 12.2)/25 x 13 mS
    assert equations.switch_mismatch_term(0.47, 12.8e-3, 12.2e-3, 13e-3) == pytest.approx(0.47 * 0.6 / 25 * 13e-3)
    assert equations.switch_mismatch_term(0.47, 12.2e-3, 12.8e-3, 13e-3) == pytest.approx(-0.47 * 0.6 / 25 * 13e-3)
    # (8): 2 g_m0 A_blk / (S T) cos(4 pi (2 V_th - V_DDLO)/(S T)), 2 t_1 = (2 V_th - V_DDLO)/S
    t_1 = 0.08 / 6e9
    assert equations.switch_blocker_term(11e-3, 0.1, 6e9, 1e9, t_1) == pytest.approx(
        2 * 11e-3 * 0.1 / 6.0 * math.cos(4 * math.pi * 0.16 / 6.0))


def test_switch_noise_enters_twice_squared():
    without = equations.output_flicker(1e3, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6)
    with_switch = equations.output_flicker(1e3, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6,
                                           switch=2e-3, switch_psd=1e-14)
    assert with_switch - without == pytest.approx(2 * 4e-6 * 1e-14)


@pytest.mark.parametrize("duty, fails", [(0.5, False), (0.5000001, True), (0.0, True)])
def test_duty_range(duty, fails):
    if fails:
        with pytest.raises(EquationError, match="duty"):
            equations.output_flicker(1e3, 11e-3, duty, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6)
    else:
        assert equations.output_flicker(1e3, 11e-3, duty, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6) > 0


@pytest.mark.parametrize("arguments", [
    (1e3, 11e-3, 0.47, -4.5e-25, 8.6e-3, 210e-6, 0.18e-6),
    (0.0, 11e-3, 0.47, 4.5e-25, 8.6e-3, 210e-6, 0.18e-6),
    (1e3, 11e-3, 0.47, 4.5e-25, 0.0, 210e-6, 0.18e-6),
])
def test_bad_flicker_inputs_fail(arguments):
    with pytest.raises(EquationError):
        equations.output_flicker(*arguments)


# THERMAL NOISE FACTOR (18)

def test_thermal_noise_factor_closed_form():
    # alpha = 1 - 8 x 27 ps x 1 GHz / 3 = 0.928, c = cos(2 pi x 0.027) = 0.98567
    # F = [0.928 x (11 mS)^2 x 50 + 2 x 1.9 x 11 mS x 0.928 + 1/800] / (c^2 (11 mS)^2 x 50)
    folding = equations.noise_folding(27e-12, 1e9)
    c = equations.conversion_coefficient(27e-12, 1e9)
    assert folding == pytest.approx(0.928)
    thermal = equations.thermal_output(11e-3, 50.0, 800.0, folding, 1.9)
    typed = (0.928 * 121e-6 * 50 + 2 * 1.9 * 11e-3 * 0.928 + 1 / 800) / (c ** 2 * 121e-6 * 50)
    assert equations.noise_factor(c, 11e-3, 50.0, thermal, 300.0) == pytest.approx(typed, rel=1e-12)


def test_bleed_thermal_noise_sits_beside_the_load():
    plain = equations.thermal_output(11e-3, 50.0, 800.0, 0.9, 1.9)
    assert equations.thermal_output(11e-3, 50.0, 800.0, 0.9, 1.9, bleed_g_m=3e-3, bleed_gamma=1.2) == (
        pytest.approx(plain + 3.6e-3))


def test_flicker_raises_the_noise_factor_by_its_share():
    thermal = equations.thermal_output(11e-3, 50.0, 800.0, 0.9, 1.9)
    corner = equations.flicker_corner(1e-17, thermal, 300.0)
    at_corner = 1e-17 / corner
    assert equations.noise_factor(1.0, 11e-3, 50.0, thermal, 300.0, flicker=at_corner) == pytest.approx(
        2 * equations.noise_factor(1.0, 11e-3, 50.0, thermal, 300.0))


def test_negative_temperature_fails():
    with pytest.raises(EquationError, match="temperature"):
        equations.flicker_corner(1e-17, 0.05, -1.0)


NOISE_CALLS = {
    "noise_factor": lambda temperature_k: equations.noise_factor(1.0, 11e-3, 50.0, 0.05, temperature_k),
    "flicker_corner": lambda temperature_k: equations.flicker_corner(1e-17, 0.05, temperature_k),
}


@pytest.mark.parametrize("name", sorted(NOISE_CALLS))
@pytest.mark.parametrize("temperature_k", [200.0, 300.15, 450.0])
def test_temperature_inside_the_kelvin_range(name, temperature_k):
    assert NOISE_CALLS[name](temperature_k) > 0


@pytest.mark.parametrize("name", sorted(NOISE_CALLS))
@pytest.mark.parametrize("temperature_k", [199.999, 450.001, float("nan"), "300.15", None])
def test_temperature_outside_the_kelvin_range_fails(name, temperature_k):
    with pytest.raises(EquationError, match="temperature_k"):
        NOISE_CALLS[name](temperature_k)


@pytest.mark.parametrize("name", sorted(NOISE_CALLS))
@pytest.mark.parametrize("celsius", [27, -40, 125])
def test_celsius_temperature_fails(name, celsius):
    with pytest.raises(EquationError, match="kelvin"):
        NOISE_CALLS[name](celsius)


def test_noise_folding_within_a_quarter_period():
    with pytest.raises(EquationError, match="t_1"):
        equations.noise_folding(0.25e-9, 1e9)


# MORE RANGE LIMITS

@pytest.mark.parametrize("call, says", [
    (lambda: equations.reset_turn_off_time(V_OV, C_P, I_B, 0.0), "I_RST"),
    (lambda: equations.transconductor_duty(0.43, 0.7, 6e9, 1e9, v_os3=0.43), "cancels"),
    (lambda: equations.thermal_output(11e-3, 50.0, 800.0, 0.9, 1.9, r_g=-1.0), "r_g"),
    (lambda: equations.conversion_gain(12e-3, 550.0, 1e9, g_ds=-1e-4), "g_ds"),
    (lambda: equations.conversion_gain(12e-3, 0.0, 1e9), "R_L"),
    (lambda: equations.switch_blocker_term(11e-3, -0.1, 6e9, 1e9, 10e-12), "A_blk"),
    (lambda: equations.switch_mismatch_term(0.47, 12e-3, 12e-3, 0.0), "g_m3"),
    (lambda: equations.noise_factor(0.0, 11e-3, 50.0, 0.05, 300.0), "c"),
    (lambda: equations.flicker_corner(0.0, 0.05, 300.0), "1/f output"),
])
def test_input_just_outside_its_range_fails(call, says):
    with pytest.raises(EquationError, match=says):
        call()


def test_reset_turn_off_with_the_smallest_reset_is_finite():
    assert math.isfinite(equations.reset_turn_off_time(V_OV, C_P, I_B, 1e-15))


def test_offset_just_inside_the_threshold():
    assert equations.transconductor_duty(0.43, 0.7, 6e9, 1e9, v_os3=0.079) == pytest.approx(
        0.5 - (2 * 0.351 - 0.7) / 6.0)


def test_pair_length_outside_the_tables_fails(tables):
    short = Device(w_um=160.0, l_um=0.12, v_gs=0.5686, v_ds=0.4459, v_sb=0.2014)
    with pytest.raises(OutsideGrid, match="L = 0.12"):
        c_p(tables, pair=short)
