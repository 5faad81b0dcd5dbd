import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "review"))

import reset_drive  # noqa: E402
import review_sim  # noqa: E402
from review_sim import ReviewError  # noqa: E402


# SETTLING TIME

def test_falling_ramp_crossing():
    time_axis = np.linspace(0, 1e-9, 11)
    voltage = 1.0 - 0.4 * time_axis / 1e-9
    # 0.65 V is reached at 0.35/0.4 of the ramp
    assert reset_drive.time_within(time_axis, voltage, 0.6, 0.05) == pytest.approx(0.875e-9)


def test_just_outside_band_is_not_reached():
    time_axis = np.linspace(0, 1e-9, 11)
    voltage = np.linspace(1.0, 0.6 + 0.05 + 1e-6, 11)
    assert reset_drive.time_within(time_axis, voltage, 0.6, 0.05) is None


def test_edge_of_band_is_reached():
    time_axis = np.linspace(0, 1e-9, 11)
    voltage = np.linspace(1.0, 0.65, 11)
    assert reset_drive.time_within(time_axis, voltage, 0.6, 0.05) == pytest.approx(1e-9)


def test_rising_approach_uses_lower_edge():
    time_axis = np.linspace(0, 1e-9, 11)
    voltage = np.linspace(0.3, 0.7, 11)
    assert reset_drive.time_within(time_axis, voltage, 0.6, 0.05) == pytest.approx(0.625e-9)


def test_start_inside_band():
    time_axis = np.linspace(0, 1e-9, 11)
    assert reset_drive.time_within(time_axis, np.full(11, 0.62), 0.6, 0.05) == 0.0


# START CURRENT

def test_start_current_sign_and_size():
    time_axis = np.arange(0, 10e-12, 1e-12)
    falling = 1.0 - 1e9 * time_axis            # 1 mV/ps on 0.4 pF is 400 uA
    assert reset_drive.start_current(time_axis, falling, 0.4e-12) == pytest.approx(400e-6)
    assert reset_drive.start_current(time_axis, 2 - falling, 0.4e-12) == pytest.approx(-400e-6)


def test_start_current_needs_samples():
    with pytest.raises(ReviewError):
        reset_drive.start_current(np.array([0.0, 1e-9]), np.array([1.0, 0.9]), 0.4e-12)


@pytest.mark.parametrize("first, second", [(100e-6, 89e-6), (89e-6, 100e-6)])
def test_currents_just_past_ten_percent_disagree(first, second):
    assert not reset_drive.currents_agree(first, second)


@pytest.mark.parametrize("first, second", [(100e-6, 91e-6), (91e-6, 100e-6), (0.2e-9, 1.1e-9)])
def test_currents_inside_limit_agree(first, second):
    assert reset_drive.currents_agree(first, second)


# THRESHOLD AND DRIVE

def test_constant_current_threshold_nmos():
    gate = np.linspace(0.6, 1.6, 1001)
    current = 1e-7 * np.exp((gate - 0.6 - 0.45) / 0.03)
    assert reset_drive.constant_current_threshold(gate, current, 0.6, 1e-7) == pytest.approx(0.45, abs=1e-4)


def test_constant_current_threshold_pmos_sweeps_down():
    gate = np.linspace(1.0, 0.0, 1001)
    current = 1e-7 * np.exp((1.0 - gate - 0.5) / 0.03)
    assert reset_drive.constant_current_threshold(gate, current, 1.0, 1e-7) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("scale", [1e-12, 1.0])
def test_threshold_not_crossed_fails(scale):
    gate = np.linspace(0.6, 1.6, 101)
    with pytest.raises(ReviewError):
        reset_drive.constant_current_threshold(gate, np.full(101, scale), 0.6, 1e-7)


def test_gate_overdrive():
    nmos = {"kind": "nmos", "vrst": 0.6}
    pmos = {"kind": "pmos", "vrst": 0.6}
    assert reset_drive.gate_overdrive(nmos, 1.2, 0.49, 1.0) == pytest.approx(0.11)
    assert reset_drive.gate_overdrive(pmos, 1.2, 0.45, 1.0) == pytest.approx(0.55)


def test_cells_are_unique():
    names = [cell["name"] for cell in reset_drive.cells()]
    assert len(names) == 8 and len(set(names)) == 8


# RC DISCHARGE IN NGSPICE

def test_rc_discharge_matches_closed_form(tmp_path):
    deck = """RC discharge toward a rail
VR rail 0 0.6
R1 node rail 1k
C1 node 0 1p
.ic v(node)=1.0
.control
set num_threads=1
tran 1p 5n uic
linearize v(node)
wrdata wave.txt v(node)
.endc
.end
"""
    review_sim.simulate(deck, tmp_path, "rc")
    time_axis, (voltage,) = review_sim.read_wrdata(tmp_path / "wave.txt", 1)
    expected = 1e-9 * math.log(0.4 / 0.05)
    assert reset_drive.time_within(time_axis, voltage, 0.6, 0.05) == pytest.approx(expected, rel=0.01)
    assert reset_drive.start_current(time_axis, voltage, 1e-12) == pytest.approx(0.4e-3, rel=0.01)
