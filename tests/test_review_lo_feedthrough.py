import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "review"))

import lo_feedthrough  # noqa: E402
import run_core_tran  # noqa: E402
from review_sim import ReviewError  # noqa: E402

SIZES = Path(__file__).resolve().parent / "cases" / "swgm_core_bias.toml"

CORE = """** written for this test in the form xschem gives
.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED
XM3 XA LOA VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 m=1
XM1 IFP RFP XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XM2 IFN RFN XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XM4 IFP RFN XB VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XM7 IFP VBLEED VSS VSS sg13_lv_nmos w=60u l=1u ng=12 m=1
.ends
"""


# OFFSET INSERTION

def test_offset_in_series_with_one_gate():
    text = lo_feedthrough.add_gate_offsets(CORE, {"M1": 1e-3})
    lines = text.splitlines()
    assert "XM1 IFP RFP_os_m1 XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1" in lines
    assert "XM2 IFN RFN XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1" in lines
    # positive value raises the gate above RFP
    assert lines[lines.index(".ends") - 1] == "VOS_M1 RFP_os_m1 RFP dc 0.001"


def test_offsets_on_both_pairs():
    text = lo_feedthrough.add_gate_offsets(CORE, {"M4": 2e-3, "M1": 3e-3})
    assert "VOS_M1 RFP_os_m1 RFP dc 0.003" in text
    assert "VOS_M4 RFN_os_m4 RFN dc 0.002" in text


def test_no_offsets_leave_core_alone():
    assert lo_feedthrough.add_gate_offsets(CORE, {}).splitlines() == CORE.splitlines()


@pytest.mark.parametrize("core, offsets", [
    (CORE, {"M9": 1e-3}),
    (CORE.replace("swgm_core", "other"), {"M1": 1e-3}),
    (CORE.replace(".ends\n", ""), {"M1": 1e-3}),
    (CORE.replace(".ends", "XM1 IFP RFP XA VDD sg13_lv_pmos\n.ends"), {"M1": 1e-3}),
    (CORE.replace("XM2 IFN RFN XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1", "XM2 IFN RFN"),
     {"M2": 1e-3}),
])
def test_bad_core_fails(core, offsets):
    with pytest.raises(ReviewError):
        lo_feedthrough.add_gate_offsets(core, offsets)


# CLOSED FORM

def test_closed_form_of_one_millivolt():
    amplitude = lo_feedthrough.rf_amplitude(-30)
    assert amplitude == pytest.approx(14.142e-3, rel=1e-4)
    # 1 mV against 14.1 mV is -23.0 dB, and 1071 ohm with 0.804 pF leaves 195 ohm at 1 GHz
    estimate = lo_feedthrough.closed_form_feedthrough_dbc(1e-3, amplitude, 1071.0, 0.804e-12)
    assert estimate == pytest.approx(-37.8, abs=0.1)


def test_closed_form_without_capacitance_is_the_offset_ratio():
    estimate = lo_feedthrough.closed_form_feedthrough_dbc(-2e-3, 20e-3, 1000.0, 0.0)
    assert estimate == pytest.approx(-20.0)


def test_closed_form_gain_of_ideal_commutation():
    gain = lo_feedthrough.closed_form_gain_db(10e-3, 0.0, 500)
    assert gain == pytest.approx(20 * math.log10(10 / math.pi))


def figures(feedthrough_error_db=0.0, gain_error_db=0.0):
    return {"pair_a_1mv.lo_if_feedthrough_dbc": -37.6,
            "closed_form.pair_a_1mv_dbc": -37.8 + feedthrough_error_db,
            "matched.cg_db": 13.97, "closed_form.cg_db": 14.3 + gain_error_db}


def test_closed_form_within_3_db_passes():
    lo_feedthrough.check_closed_form(figures())


@pytest.mark.parametrize("errors", [(6.02, 0.0), (-6.02, 0.0), (0.0, 6.02), (0.0, -6.02)])
def test_closed_form_off_by_a_factor_of_2_fails(errors):
    with pytest.raises(ReviewError):
        lo_feedthrough.check_closed_form(figures(*errors))


def test_sized_output_without_tables_fails(tmp_path):
    with pytest.raises(ReviewError, match="make tables"):
        lo_feedthrough.sized_output(lo_feedthrough.design.DEFAULT, tmp_path, tables=tmp_path / "none")


def test_load_from_the_op_leaves_out_the_bleed():
    # 0.275 V over 1 mA a side less 0.5 mA in the bleed
    assert lo_feedthrough.load_resistance(0.275, 2.0, 0.5) == pytest.approx(550.0)


@pytest.mark.parametrize("i_bleed_ma, passes", [(0.999, True), (1.0, False), (1.001, False),
                                                (float("nan"), False)])
def test_bleed_taking_the_whole_side_fails(i_bleed_ma, passes):
    if passes:
        assert lo_feedthrough.load_resistance(0.275, 2.0, i_bleed_ma) == pytest.approx(275e3)
    else:
        with pytest.raises(ReviewError, match="leaving none for the load"):
            lo_feedthrough.load_resistance(0.275, 2.0, i_bleed_ma)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReviewError, match="make netlist"):
        lo_feedthrough.read_netlist(tmp_path / "swgm_core.spice")


def test_netlist_with_the_bleed_port_is_read(tmp_path):
    path = tmp_path / "swgm_core.spice"
    path.write_text(CORE)
    assert lo_feedthrough.read_netlist(path) == CORE


@pytest.mark.parametrize("change", [
    ("IFP IFN VBLEED\n", "IFN IFP VBLEED\n"),
    ("IFP IFN VBLEED\n", "IFP IFN\n"),
    ("IFP IFN VBLEED\n", "IFP IFN VBLEED XA\n"),
])
def test_netlist_with_other_ports_fails(tmp_path, change):
    path = tmp_path / "swgm_core.spice"
    path.write_text(CORE.replace(*change, 1))
    with pytest.raises(ReviewError, match="unexpected ports"):
        lo_feedthrough.read_netlist(path)


# CORNER INCLUDE

def test_include_is_the_transient_one_at_tt():
    lines = lo_feedthrough.corner_include(SIZES).splitlines()
    assert lines[0].startswith("* Corner tt, generated by benches/run_core_tran.py")
    assert lines[1:] == [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 27.0",
                         ".param vdd=1.2 vb=0.3303 vlol=0.4882 vbleed=0.4658"]
    assert f".include {run_core_tran.INCLUDE}" in lo_feedthrough.DECK.read_text().splitlines()


def test_sizes_without_bias_fail_before_any_run(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().split("[bias]")[0])
    with pytest.raises(ReviewError, match=r"no \[bias.tt\]"):
        lo_feedthrough.main(["--sizes", str(sizes)])
    with pytest.raises(ReviewError, match="not found"):
        lo_feedthrough.main(["--sizes", str(tmp_path / "none.toml")])


# FFT FLOOR

def test_matched_core_may_sit_under_the_floor():
    below = lo_feedthrough.core_tran_post.BelowFloor(-194.2)
    assert lo_feedthrough.checked_feedthrough("matched", {}, below) is below


def test_offset_core_under_the_floor_fails():
    below = lo_feedthrough.core_tran_post.BelowFloor(-194.2)
    with pytest.raises(ReviewError, match="pair_a_1mv: LO tone below -194.2 dBc"):
        lo_feedthrough.checked_feedthrough("pair_a_1mv", {"M1": 1e-3}, below)


def test_offset_core_above_the_floor_passes():
    assert lo_feedthrough.checked_feedthrough("pair_a_1mv", {"M1": 1e-3}, -28.8) == -28.8
