import sys
from pathlib import Path

import jinja2
import numpy as np
import pytest

from ilmos import spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "review"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_tran_post  # noqa: E402
import review_sim  # noqa: E402
from review_sim import ReviewError  # noqa: E402


# FIGURE FILES

def test_figures_parse(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("gm = 1.5e-3\n\nn5_r600.vth = 0.49\n")
    assert review_sim.read_figures(path, ("gm",)) == {"gm": 1.5e-3, "n5_r600.vth": 0.49}


@pytest.mark.parametrize("text", ["gm 1.5e-3\n", "gm = fast\n", "gm = nan\n", "gm = 1 2\n"])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ReviewError):
        review_sim.read_figures(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("gm = 1\n")
    with pytest.raises(ReviewError, match="missing ids"):
        review_sim.read_figures(path, ("gm", "ids"))


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(ReviewError):
        review_sim.read_figures(tmp_path / "absent.txt")


def test_written_figures_keep_a_tone_under_the_floor(tmp_path):
    below = core_tran_post.BelowFloor(-194.2)
    lines = review_sim.write_figures(tmp_path / "figures.txt", {"cg_db": 8.968411, "lo": below})
    assert lines == ["cg_db = 8.96841", "lo = below -194.2"]
    assert (tmp_path / "figures.txt").read_text() == "cg_db = 8.96841\nlo = below -194.2\n"


# WAVEFORM FILES

def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0 0 2.0\n1e-12 0.9 1e-12 1.8\n")
    time_axis, (first, second) = review_sim.read_wrdata(path, 2)
    assert time_axis.tolist() == [0, 1e-12]
    assert second.tolist() == [2.0, 1.8]


@pytest.mark.parametrize("text", [
    "0 1.0\n1e-12 0.9\n",                  # one vector where two are expected
    "0 1.0 0 2.0\n0 0.9 0 1.8\n",          # time does not advance
    "0 1.0 0 2.0\n1e-12 x 1e-12 1.8\n",    # not a number
    "0 1.0 0 2.0\n",                       # one sample
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ReviewError):
        review_sim.read_wrdata(path, 2)


def test_descending_sweep_needs_flag(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1.0 1e-9\n0.9 1e-8\n0.8 1e-7\n")
    with pytest.raises(ReviewError):
        review_sim.read_wrdata(path, 1)
    scale, _ = review_sim.read_wrdata(path, 1, increasing=False)
    assert scale[0] == 1.0


# NGSPICE RUN

def test_simulate_returns_the_log_and_wall_time(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / spice.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* empty\n")
    tool = tmp_path / "ngspice"
    tool.write_text("#!/bin/sh\necho 'op_i_b_ma = 2.0'\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(spice.NGspiceSimulator, "spice_exe", [str(tool)])
    log, elapsed = review_sim.simulate("title\n.end\n", tmp_path / "run", "deck")
    assert "op_i_b_ma = 2.0" in log and elapsed >= 0


def test_template_needs_every_value():
    with pytest.raises(jinja2.UndefinedError, match="no attribute 'process'"):
        review_sim.render("reset_drive.sp", corner={"name": "tt"})


# TONE PHASORS

def test_phasors_of_coherent_tones():
    step = 1e-9
    time_axis = np.arange(1001) * step
    signal = 0.3 * np.cos(2 * np.pi * 10e6 * time_axis) + 0.01 * np.sin(2 * np.pi * 12e6 * time_axis)
    first, second = review_sim.tone_phasors(time_axis, signal, (10e6, 12e6), 1e-6)
    assert abs(first) == pytest.approx(0.3, rel=1e-9)
    assert abs(second) == pytest.approx(0.01, rel=1e-9)


def test_incoherent_tone_fails():
    time_axis = np.arange(1001) * 1e-9
    with pytest.raises(ReviewError, match="not coherent"):
        review_sim.tone_phasors(time_axis, np.zeros(1001), (10.5e6,), 1e-6)


def test_short_record_fails():
    time_axis = np.arange(500) * 1e-9
    with pytest.raises(ReviewError, match="window"):
        review_sim.tone_phasors(time_axis, np.zeros(500), (10e6,), 1e-6)


def test_uneven_samples_fail():
    time_axis = np.cumsum(np.r_[0, np.full(1000, 1e-9)])
    time_axis[500] += 0.3e-9
    with pytest.raises(ReviewError, match="evenly"):
        review_sim.tone_phasors(time_axis, np.zeros(1001), (10e6,), 1e-6)


# TOLERANCE CHECK

@pytest.mark.parametrize("value, reference", [(1.0, 2.0 + 1e-9), (2.0 + 1e-9, 1.0)])
def test_just_past_absolute_limit_fails(value, reference):
    with pytest.raises(ReviewError):
        review_sim.require_close("figure", value, reference, 1.0)


@pytest.mark.parametrize("value, reference", [(1.0, 1.999), (1.999, 1.0)])
def test_inside_absolute_limit_passes(value, reference):
    review_sim.require_close("figure", value, reference, 1.0)


@pytest.mark.parametrize("value, reference, ok", [(1.1001, 1.0, False), (0.8999, 1.0, False),
                                                  (1.0999, 1.0, True), (-1.05, -1.0, True)])
def test_relative_limit(value, reference, ok):
    if ok:
        review_sim.require_close("figure", value, reference, 0.1, relative=True)
    else:
        with pytest.raises(ReviewError):
            review_sim.require_close("figure", value, reference, 0.1, relative=True)


def test_nan_never_passes():
    with pytest.raises(ReviewError):
        review_sim.require_close("figure", float("nan"), 1.0, 1.0)
