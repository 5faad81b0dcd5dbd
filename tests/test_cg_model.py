import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cg_model  # noqa: E402
from cg_model import ModelError  # noqa: E402
from core_tran_post import PostError, operating_point  # noqa: E402

from ilmos import design, equations  # noqa: E402
from ilmos.tables.lookup import Tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# operating point printed by make tran at tt (pair A on)
LOG = """op_i_b_ma = 2.017176e+00
op_v_xa = 9.986310e-01
op_v_ifp = 5.527393e-01
op_v_sd3 = 2.013690e-01
op_v_sd1 = 4.458918e-01
op_id1_ma = 1.008587e+00
op_gm1_ms = 1.196970e+01
op_vgs1 = 5.686310e-01
"""
BENCH = {"vdd": 1.2, "vlol": 0.46, "tedge": 100e-12}
FIGURES = """cg_db = 8.97
core_current_ma = 1.790
lo_if_feedthrough_dbc = below -194.2
cg_low_db = 9.10
cg_drop_db = 0.13
"""


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    return Tables(TABLES)


def op(text=LOG):
    return operating_point(text, cg_model.NEEDED)


# MODEL AT THE BENCH POINT

def test_model_takes_the_bench_bias(tables):
    figures = cg_model.model(op(), BENCH, design.load_sizes(), tables)
    pair = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.4458918, v_sb=1.2 - 0.998631, v_gs=0.568631)
    assert figures["g_m0_ms"] == pytest.approx(pair["gm"] * 160 * 1e3)
    # R_L = V_IFP / I_D1 = 0.5527393 V / 1.008587 mA
    assert figures["r_l_ohm"] == pytest.approx(548.03, abs=0.01)
    assert figures["r_o_ohm"] == pytest.approx(1 / (pair["gds"] * 160))
    # t_1 = (|V_th3| - 0.37 V) / 7.4 V/ns
    tail = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.201369, v_sb=0.0, v_gs=0.74)
    assert figures["t_1_ps"] == pytest.approx((tail["vth"] - 0.37) / 7.4e9 * 1e12)
    assert figures["tau_ps"] == pytest.approx(figures["c_p_ff"] / figures["g_m0_ms"])


def test_model_gain_is_ideal_less_its_losses(tables):
    figures = cg_model.model(op(), BENCH, design.load_sizes(), tables)
    ideal = 20 * math.log10(2 / math.pi * figures["g_m0_ms"] * 1e-3 * figures["r_l_ohm"])
    # t_1 and the tail act on one waveform: the tail partly fills the gap of 2 t_1 around
    # each crossing, so the combined loss sits below the sum of the two alone
    combined = -20 * math.log10(equations.commutation_factor(1e9, t_1=figures["t_1_ps"] * 1e-12,
                                                             tau=figures["tau_ps"] * 1e-12))
    switching = -20 * math.log10(math.cos(2 * math.pi * 1e9 * figures["t_1_ps"] * 1e-12))
    assert figures["cg_model_db"] == pytest.approx(ideal - figures["r_o_loss_db"] - combined)
    assert combined < switching + figures["tail_loss_db"]
    assert figures["drop_model_db"] == pytest.approx(figures["cg_model_low_db"] - figures["cg_model_db"])


def test_wiring_raises_c_p_by_itself(tables):
    plain = cg_model.model(op(), BENCH, design.load_sizes(), tables)
    wired = cg_model.model(op(), BENCH, design.load_sizes(), tables, 94e-15, "_extracted")
    assert wired["c_p_extracted_ff"] == pytest.approx(plain["c_p_ff"] + 94.0)
    assert wired["cg_model_extracted_db"] < plain["cg_model_db"]


@pytest.mark.parametrize("scale, fails", [(1.0195, False), (1.0205, True), (0.9805, False), (0.9795, True)])
def test_tables_must_agree_with_the_bench_g_m(tables, scale, fails):
    # the bench's g_m1 moved by just inside and just past 2 %
    model_g_m = tables.at("sg13_lv_pmos", "tt", 27, l_um=0.13, v_ds=0.4458918, v_sb=1.2 - 0.998631,
                          v_gs=0.568631)["gm"] * 160 * 1e3
    text = LOG.replace("1.196970e+01", f"{model_g_m / scale:.6e}")
    if fails:
        with pytest.raises(ModelError, match="differs from the bench"):
            cg_model.model(op(text), BENCH, design.load_sizes(), tables)
    else:
        cg_model.model(op(text), BENCH, design.load_sizes(), tables)


def test_compare_takes_simulation_minus_model():
    gaps = cg_model.compare({"cg_model_db": 7.95, "drop_model_db": 0.54},
                            {"cg_db": 8.97, "cg_low_db": 9.10, "cg_drop_db": 0.13}, "")
    assert gaps["cg_gap_db"] == pytest.approx(1.02)
    assert gaps["drop_gap_db"] == pytest.approx(-0.41)


# INPUTS

def test_figures_file(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text(FIGURES)
    assert cg_model.read_figures(path) == {"cg_db": 8.97, "cg_low_db": 9.10, "cg_drop_db": 0.13}


@pytest.mark.parametrize("text, says", [
    (FIGURES.replace("cg_drop_db = 0.13\n", ""), "no cg_drop_db"),
    (FIGURES.replace("cg_db = 8.97", "cg_db = high"), "not a number"),
    (FIGURES.replace("cg_db = 8.97", "cg_db = nan"), "not finite"),
    (FIGURES + "cg_db = 9.0\n", "repeated"),
    (FIGURES + "garbage\n", "unparsed"),
    ("", "no cg_db"),
])
def test_garbled_figures_fail(tmp_path, text, says):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=says):
        cg_model.read_figures(path)


@pytest.mark.parametrize("log, says", [
    (LOG.replace("op_v_sd3 = 2.013690e-01\n", ""), "lacks op_v_sd3"),
    (LOG.replace("2.013690e-01", "fast"), "unparsed"),
    (LOG.replace("5.686310e-01", "-5.686310e-01"), "not a positive"),
    (LOG + "op_v_xa = 1.0\n", "printed twice"),
])
def test_garbled_operating_point_fails(log, says):
    with pytest.raises(PostError, match=says):
        op(log)


def test_deck_parameters_with_suffixes():
    values = cg_model.deck_parameters(".param vdd=1.2 vlol=0.46 vb=0.43\n.param tedge=100p\n")
    assert values == {"vdd": 1.2, "vlol": 0.46, "vb": 0.43, "tedge": pytest.approx(100e-12)}


def test_bench_deck_gives_its_levels():
    values = cg_model.deck_parameters(cg_model.DECK.read_text())
    assert (values["vdd"], values["vlol"], values["tedge"]) == (1.2, 0.46, pytest.approx(100e-12))


def test_deck_without_edge_fails():
    with pytest.raises(ModelError, match="lacks .param tedge"):
        cg_model.deck_parameters(".param vdd=1.2 vlol=0.46\n")


def test_missing_log_fails(tmp_path, capsys):
    assert cg_model.main(["--tran", str(tmp_path)]) == 1
    assert "make tran" in capsys.readouterr().err


def test_main_prints_the_comparison(tmp_path, capsys):
    (tmp_path / "lo_1g").mkdir()
    (tmp_path / "lo_1g" / "core_tran.log").write_text(LOG)
    (tmp_path / "figures.txt").write_text(FIGURES)
    assert cg_model.main(["--tran", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cg_sim_db"] == "8.97"
    assert float(printed["cg_gap_db"]) == pytest.approx(8.97 - float(printed["cg_model_db"]), abs=0.006)


def test_extracted_comparison_needs_the_allowance(tmp_path, capsys):
    (tmp_path / "lo_1g").mkdir()
    (tmp_path / "lo_1g" / "core_tran.log").write_text(LOG)
    (tmp_path / "figures.txt").write_text(FIGURES)
    assert cg_model.main(["--tran", str(tmp_path), "--extracted", str(tmp_path),
                          "--wiring", str(tmp_path / "none.toml")]) == 1
    assert "make wiring-allowance" in capsys.readouterr().err


def test_model_matches_equations_directly(tables):
    figures = cg_model.model(op(), BENCH, design.load_sizes(), tables)
    gain = equations.conversion_gain(figures["g_m0_ms"] * 1e-3, figures["r_l_ohm"], 1e9,
                                     g_ds=1 / figures["r_o_ohm"], t_1=figures["t_1_ps"] * 1e-12,
                                     tau=figures["tau_ps"] * 1e-12)
    assert figures["cg_model_db"] == pytest.approx(20 * math.log10(gain.linear))
