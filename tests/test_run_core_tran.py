import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_tran_post  # noqa: E402
import run_core_tran  # noqa: E402
import tran_step  # noqa: E402
from ilmos import spice  # noqa: E402
from run_core_tran import BenchError  # noqa: E402

CORE = ".subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN\n.ends\n"


# NETLIST

def test_netlist_with_the_core_passes(tmp_path):
    path = tmp_path / "swgm_core.spice"
    path.write_text("** written for this test\n" + CORE)
    assert run_core_tran.read_netlist(path).endswith(CORE)


@pytest.mark.parametrize("text", ["", CORE.replace("IFP IFN", "IFN IFP"), CORE.replace("swgm_core", "other")])
def test_netlist_without_the_core_fails(tmp_path, text):
    path = tmp_path / "swgm_core.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match="not found|expected .subckt"):
        run_core_tran.read_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        run_core_tran.read_netlist(tmp_path / "absent.spice")


# RUN CHECKS WITH A STAND-IN NGSPICE
def test_run_with_operating_point_and_samples_passes(tmp_path, stand_in):
    stand_in('echo "$@" > arguments.txt; echo "op_i_b_ma = 2.0"; echo "0 0" > core_tran.txt')
    log, wall = run_core_tran.run_case(CORE, tmp_path / "lo_1g", "1e9", True, "1p")
    assert "op_i_b_ma = 2.0" in log and wall >= 0
    arguments = (tmp_path / "lo_1g" / "arguments.txt").read_text().split()
    assert arguments[:6] == ["-D", "lo_freq=1e9", "-D", "device_probes=1", "-D", "max_step=1p"]
    assert (tmp_path / "lo_1g" / "core_netlist.spice").read_text() == CORE


def test_run_without_operating_point_fails(tmp_path, stand_in):
    stand_in('echo "0 0" > core_tran.txt')
    with pytest.raises(BenchError, match="operating point lacks op_i_b_ma"):
        run_core_tran.run_case(CORE, tmp_path / "lo_1g", "1e9", False)


def test_run_without_samples_fails(tmp_path, stand_in):
    stand_in('echo "op_i_b_ma = 2.0"; : > core_tran.txt')
    with pytest.raises(BenchError, match="no samples"):
        run_core_tran.run_case(CORE, tmp_path / "lo_1g", "1e9", False)


def test_stale_samples_are_cleared(tmp_path, stand_in):
    folder = tmp_path / "lo_1g"
    folder.mkdir()
    (folder / "core_tran.txt").write_text("0 0\n")
    stand_in('echo "op_i_b_ma = 2.0"')
    with pytest.raises(BenchError, match="no samples"):
        run_core_tran.run_case(CORE, folder, "1e9", False)


# STEP COMPARISON

def figures(**changes):
    values = dict(cg_db=8.97, core_current_ma=1.790, lo_if_feedthrough_dbc=core_tran_post.BelowFloor(-194.2),
                  xa_turn_off_ps=50.3, xa_turn_on_ps=54.5)
    values.update(changes)
    return core_tran_post.RunFigures(**values)


@pytest.mark.parametrize("name", sorted(tran_step.LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_step_change_just_inside_passes(name, sign):
    coarse = figures()
    fine = figures(**{name: getattr(coarse, name) + sign * 0.99 * tran_step.LIMITS[name]})
    assert tran_step.compare(coarse, fine)[1] == []


@pytest.mark.parametrize("name", sorted(tran_step.LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_step_change_just_past_fails(name, sign):
    coarse = figures()
    fine = figures(**{name: getattr(coarse, name) + sign * 1.01 * tran_step.LIMITS[name]})
    assert tran_step.compare(coarse, fine)[1] == [name]
    assert tran_step.compare(fine, coarse)[1] == [name]


def test_step_change_of_nan_fails():
    assert tran_step.compare(figures(), figures(cg_db=float("nan")))[1] == ["cg_db"]
