import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sizing_proof  # noqa: E402
from sizing_proof import ProofError  # noqa: E402

from ilmos import sizing  # noqa: E402

TRAN = """cg_db = 11.80
core_current_ma = 1.440
lo_if_feedthrough_dbc = below -190.1
xa_turn_off_ps = 42.0
xa_turn_on_ps = 60.0
if_level_v = 0.4080
cg_low_db = 12.20
core_current_low_ma = 1.520
xa_turn_off_low_ps = 42.0
xa_turn_on_low_ps = 60.0
if_level_low_v = 0.4110
cg_drop_db = 0.40
op_i_b_ma = 1.650000e+00
"""


def point(corner, cg=11.0, drop=0.5, iip3=-2.0):
    return sizing.Point(
        corner=corner, i_b_ma=1.65, r_l_ohm=2400.0, v_xa=0.76, v_if=0.41, vb=0.19, vlol=0.45, vbleed=0.45,
        vbleed_low=0.46, i_bleed_ma=0.6, i_bleed_low_ma=0.65, duty=0.87, duty_low=0.93, g_m_ms=10.0,
        r_out_ohm=700.0, c_p_ff=470.0, c_p_schematic_ff=360.0, tau_ps=48.0, t_1_ps=17.0, cg_db=cg,
        cg_low_db=cg + drop, cg_schematic_db=cg + 0.2, cg_schematic_low_db=cg + 0.2 + drop, cg_drop_db=drop,
        iip3_dbm=iip3, iip3_input_dbm=iip3 + 1, swing_v=0.1, pair_gm_id=12.0, pair_gm_slope=8.0,
        tail_gm_id=9.0, tail_gds_ms=1.3, c_if_ff=800.0, c_gs_ff=100.0, c_gs_schematic_ff=150.0, headroom={})


def runs(tmp_path, text=TRAN, corners=("ss_hot",)):
    folders = {}
    for form in ("schematic", "extracted"):
        for corner in corners:
            path = tmp_path / form / corner / "figures.txt"
            path.parent.mkdir(parents=True)
            path.write_text(text)
        folders[form] = tmp_path / form
    return folders


def test_gaps_are_simulation_less_prediction(tmp_path):
    rows = sizing_proof.gain_rows({"ss_hot": point("ss_hot")}, runs(tmp_path))
    schematic, extracted = rows
    assert schematic["cg_predicted"] == pytest.approx(11.2)
    assert schematic["cg_gap"] == pytest.approx(11.80 - 11.2)
    assert extracted["cg_gap"] == pytest.approx(11.80 - 11.0)
    assert extracted["drop_gap"] == pytest.approx(0.40 - 0.5)
    assert extracted["current_predicted"] == pytest.approx(1.65 * 0.87)
    assert extracted["if_simulated"] == pytest.approx(0.408)


@pytest.mark.parametrize("gap, missed", [(1.49, False), (1.51, True), (-1.49, False), (-1.51, True),
                                         (math.nan, True)])
def test_gain_bound_edges(gap, missed):
    found = sizing_proof.misses([{"form": "schematic", "corner": "tt", "cg_gap": gap}], [])
    assert bool(found) is missed


@pytest.mark.parametrize("gap, missed", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True),
                                         (6.0, True), (-6.0, True)])
def test_iip3_bound_catches_six_db(gap, missed):
    gains = [{"form": "schematic", "corner": "tt", "cg_gap": 0.1}]
    found = sizing_proof.misses(gains, [{"form": "schematic", "corner": "ss_hot", "iip3_gap": gap}])
    assert bool(found) is missed


@pytest.mark.parametrize("first, second", [(0.2, 1.6), (1.6, 0.2)])
def test_either_corner_is_judged(first, second):
    gains = [{"form": "extracted", "corner": "tt", "cg_gap": first},
             {"form": "extracted", "corner": "ss_hot", "cg_gap": second}]
    found = sizing_proof.misses(gains, [])
    assert found == ["cg extracted " + ("ss_hot" if second > first else "tt") + ": gap +1.60 dB"]


def test_no_gain_to_judge_fails():
    with pytest.raises(ProofError, match="no gain"):
        sizing_proof.misses([], [])


def test_missing_run_fails(tmp_path):
    with pytest.raises(ProofError, match="not found"):
        sizing_proof.gain_rows({"tt": point("tt")}, runs(tmp_path))


@pytest.mark.parametrize("old, new, says", [("cg_db = 11.80", "cg_db = eleven", "not a number"),
                                            ("cg_drop_db = 0.40\n", "", "no cg_drop_db"),
                                            ("if_level_v = 0.4080", "if_level_v 0.4080", "unparsed"),
                                            ("cg_low_db = 12.20", "cg_db = 12.20", "repeated"),
                                            ("cg_db = 11.80", "cg_db = nan", "not finite")])
def test_garbled_figures_fail(tmp_path, old, new, says):
    with pytest.raises(ProofError, match=says):
        sizing_proof.gain_rows({"ss_hot": point("ss_hot")}, runs(tmp_path, TRAN.replace(old, new)))


def test_iip3_rows_read_the_two_tone_run(tmp_path):
    folders = runs(tmp_path, "iip3_dbm = 1.50\nim3_slope = 3.02\n")
    rows = sizing_proof.iip3_rows({"ss_hot": point("ss_hot", iip3=-2.0)}, folders)
    assert [row["iip3_gap"] for row in rows] == [pytest.approx(3.5), pytest.approx(3.5)]


def test_iip3_under_the_floor_is_not_a_number(tmp_path):
    folders = runs(tmp_path, "iip3_dbm = above 20.0\nim3_slope = none (IM3 below the floor)\n")
    with pytest.raises(ProofError, match="not a number"):
        sizing_proof.iip3_rows({"ss_hot": point("ss_hot")}, folders)
