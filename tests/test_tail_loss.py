import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tail_loss  # noqa: E402
from core_tran_post import PostError, operating_point  # noqa: E402
from tail_loss import TailError  # noqa: E402

LOG = """op_i_b_ma = 2.017176e+00
op_gm1_ms = 1.196970e+01
op_gds1_ms = 8.219780e-01
op_vth3 = 4.271818e-01
op_css1_ff = 3.511507e+01
op_cjs1_ff = 3.061830e+01
op_cdd3_ff = 5.961860e+00
op_cjd3_ff = 1.453649e+01
"""
BENCH = {"vdd": 1.2, "vlol": 0.46, "tedge": 100e-12}


# FUNDAMENTAL

def test_vanishing_tail_costs_nothing():
    assert tail_loss.tail_loss_db(1e-18, 1e9) == pytest.approx(0.0, abs=1e-4)


def test_slow_tail_hand_value():
    # For tau far above the period the tail is 1 - t/tau, and the pair difference over the
    # first half is t/tau, whose fundamental is (T/tau) sqrt(1 + 4/pi^2)/pi.
    period, tau = 1e-9, 1e-6
    expected = 20 * math.log10(4 * tau / (period * math.sqrt(1 + 4 / math.pi ** 2)))
    assert tail_loss.tail_loss_db(tau, 1 / period) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("tau, f_lo", [(12.7e-12, 1e9), (6.3e-12, 1e9), (12.7e-12, 0.5e9)])
def test_closed_form_with_sine_and_cosine_integrals(tau, f_lo):
    omega, period = 2 * math.pi * f_lo, 1 / f_lo
    low, high = omega * tau, omega * tau + math.pi
    (si_low, ci_low), (si_high, ci_high) = sici(low), sici(high)
    tail = tau * np.exp(1j * low) * ((ci_high - ci_low) - 1j * (si_high - si_low))
    fundamental = 4 / (1j * math.pi) - 4 / period * tail
    expected = 20 * math.log10(4 / math.pi / abs(fundamental))
    assert tail_loss.tail_loss_db(tau, f_lo) == pytest.approx(expected, abs=1e-4)


def test_loss_depends_on_tau_over_period_only():
    assert tail_loss.tail_loss_db(12.7e-12, 0.5e9) == pytest.approx(tail_loss.tail_loss_db(6.35e-12, 1e9))


@pytest.mark.parametrize("tau, f_lo, samples", [(0.0, 1e9, 1024), (-1e-12, 1e9, 1024),
                                                (1e-12, 0.0, 1024), (1e-12, 1e9, 1)])
def test_bad_tail_fails(tau, f_lo, samples):
    with pytest.raises(TailError):
        tail_loss.tail_loss_db(tau, f_lo, samples)


# ESTIMATE

def test_estimate_hand_values():
    figures = tail_loss.estimate(operating_point(LOG, tail_loss.NEEDED), BENCH)
    c_p = 2 * (35.11507 + 30.61830) + 5.96186 + 14.53649
    assert figures["c_p_ff"] == pytest.approx(c_p)
    assert figures["tau_square_law_ps"] == pytest.approx(c_p / 11.96970)
    assert figures["tau_weak_inversion_ps"] == pytest.approx(c_p / 11.96970 / 2)
    # (0.427 - 0.37) V at 0.74 V per 100 ps
    assert figures["t_1_ps"] == pytest.approx((0.4271818 - 0.37) / 0.74 * 100)
    load = 549.6 * 1216.58 / (549.6 + 1216.58)
    assert figures["load_ohm"] == pytest.approx(load, abs=0.01)
    assert figures["r_o_loss_db"] == pytest.approx(20 * math.log10(549.6 / load), abs=1e-4)
    assert figures["cg_ideal_db"] == pytest.approx(20 * math.log10(2 / math.pi * 11.9697e-3 * load), abs=1e-3)
    for label in ("1g", "500m"):
        for bound in ("square_law", "weak_inversion"):
            assert figures[f"cg_hand_{label}_{bound}_db"] == pytest.approx(
                figures["cg_ideal_db"] - figures[f"switching_loss_{label}_db"]
                - figures[f"tail_loss_{label}_{bound}_db"])


def test_drop_is_low_minus_high_frequency():
    figures = tail_loss.estimate(operating_point(LOG, tail_loss.NEEDED), BENCH)
    assert figures["drop_square_law_db"] == pytest.approx(
        figures["cg_hand_500m_square_law_db"] - figures["cg_hand_1g_square_law_db"])
    assert figures["drop_square_law_db"] > figures["drop_weak_inversion_db"] > 0


# BROKEN INPUT

@pytest.mark.parametrize("log, says", [
    (LOG.replace("op_gds1_ms = 8.219780e-01\n", ""), "lacks op_gds1_ms"),
    (LOG.replace("8.219780e-01", "fast"), "unparsed"),
    (LOG.replace("8.219780e-01", "-8.219780e-01"), "not a positive"),
    (LOG.replace("8.219780e-01", "nan"), "not a positive"),
    (LOG + "op_vth3 = 0.5\n", "printed twice"),
    ("", "lacks"),
])
def test_garbled_operating_point_fails(log, says):
    with pytest.raises(PostError, match=says):
        operating_point(log, tail_loss.NEEDED)


def test_deck_parameters_with_suffixes():
    values = tail_loss.deck_parameters(".param vdd=1.2 vlol=0.46 vb=0.43\n.param tedge=100p\n")
    assert values == {"vdd": 1.2, "vlol": 0.46, "vb": 0.43, "tedge": pytest.approx(100e-12)}


def test_bench_deck_gives_its_levels():
    values = tail_loss.deck_parameters(tail_loss.DECK.read_text())
    assert (values["vdd"], values["vlol"], values["tedge"]) == (1.2, 0.46, pytest.approx(100e-12))


def test_deck_without_edge_fails():
    with pytest.raises(TailError, match="lacks .param tedge"):
        tail_loss.deck_parameters(".param vdd=1.2 vlol=0.46\n")


def test_missing_log_fails(tmp_path, capsys):
    assert tail_loss.main([str(tmp_path / "core_tran.log")]) == 1
    assert "make tran" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "core_tran.log"
    path.write_text(LOG)
    assert tail_loss.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["tail_loss_1g_square_law_db"] == "0.54"
    assert printed["tail_loss_1g_weak_inversion_db"] == "0.29"
    assert printed["load_ohm"] == "379"
    assert len(printed) == 20
