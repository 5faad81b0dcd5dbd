import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "review"))

import lo_feedthrough  # noqa: E402
from review_sim import ReviewError  # noqa: E402

CORE = """** written for this test in the form xschem gives
.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN
XM3 XA LOA VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 m=1
XM1 IFP RFP XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XM2 IFN RFN XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XM4 IFP RFN XB VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1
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
    (CORE, {"M7": 1e-3}),
    (CORE.replace("swgm_core", "other"), {"M1": 1e-3}),
    (CORE.replace(".ends\n", ""), {"M1": 1e-3}),
    (CORE.replace(".ends", "XM1 IFP RFP XA VDD sg13_lv_pmos\n.ends"), {"M1": 1e-3}),
    (CORE.replace("XM2 IFN RFN XA VDD sg13_lv_pmos w=160u l=0.13u ng=32 m=1", "XM2 IFN RFN"),
     {"M2": 1e-3}),
])
def test_bad_core_fails(core, offsets):
    with pytest.raises(ReviewError):
        lo_feedthrough.add_gate_offsets(core, offsets)


# HAND FIGURES

def test_hand_estimate_of_one_millivolt():
    amplitude = lo_feedthrough.rf_amplitude(-30)
    assert amplitude == pytest.approx(14.142e-3, rel=1e-4)
    # 1 mV against 14.1 mV is -23 dB, and the 550 ohm, 0.5 pF pole takes 6 dB at 1 GHz
    assert lo_feedthrough.hand_estimate_dbc(1e-3, amplitude) == pytest.approx(-29.0, abs=0.1)


def test_hand_gain_of_ideal_commutation():
    assert lo_feedthrough.hand_gain_db(10e-3, 0.0, 500) == pytest.approx(20 * math.log10(10 / math.pi))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReviewError, match="make netlist"):
        lo_feedthrough.read_netlist(tmp_path / "swgm_core.spice")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "swgm_core.spice"
    path.write_text(CORE.replace("IFP IFN\n", "IFN IFP\n", 1))
    with pytest.raises(ReviewError, match="unexpected ports"):
        lo_feedthrough.read_netlist(path)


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
