import sys
import tomllib
from pathlib import Path

import pytest

from ilmos import design, sizing

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_tran_post  # noqa: E402
import run_core_mcmrr  # noqa: E402
import run_core_tran as bench  # noqa: E402
import variants  # noqa: E402

TABLES = ROOT / "build" / "tables"
SCHEMATIC = ROOT / "build" / "xschem" / "swgm_core.spice"
CORNER = "tt"
# A factor of 2 in the leak is 6 dB, so a 3 dB bound catches it. The gain bound is the
# proof's own, and the drop and current bounds are set by the model's known misses:
# the drop model reads 0.2 dB high on the sized core and its tail current comes from the
# tables' 0.1 V V_DS grid. The drop bound is absolute, because the drop model's error is
# an offset of 0.2 to 0.4 dB on the high side, and so it cannot catch a halved drop.
MCMRR_BOUND_DB = 3.0
GAIN_BOUND_DB = 1.5
DROP_BOUND_DB = 0.4
CURRENT_BOUND = 0.05


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if not (TABLES / "index.json").is_file():
        pytest.fail("no device tables; run make tables")
    if not SCHEMATIC.is_file():
        pytest.fail("no schematic netlist; run make netlist")
    model = sizing.load_model(sizing.read_limits(), TABLES, tmp_path_factory.mktemp("size"))
    candidate, law, _ = sizing.read_sizing(design.DEFAULT)
    return model, candidate, law, model.evaluate(candidate, law)


def test_narrow_transconductor_against_the_mcmrr_bench(sized, tmp_path):
    """The schematic with M1 30 % narrower, without mismatch, at tt."""
    model, candidate, _, evaluation = sized
    predicted = sizing.narrow_fault(model, candidate, evaluation.points[CORNER]).forms["schematic"][0]
    corner = bench.load_corner(CORNER)
    netlist = variants.named_variant(bench.read_netlist(SCHEMATIC), "narrow_transconductor")
    run_core_mcmrr.run_variant(netlist, bench.corner_include(corner), tmp_path, probes=False)
    simulated = run_core_mcmrr.run_figures(tmp_path).mcmrr_db
    assert isinstance(simulated, float)
    print(f"\nnarrow transconductor: predicted {predicted:.2f} dB, simulated {simulated:.2f} dB")
    assert abs(predicted - simulated) < MCMRR_BOUND_DB, (predicted, simulated)


def faulted_sizes(path, point):
    """The sizing file with the bleed levels that the common-mode loop would set for the
    long switch at tt; VB and VLOL stay, since their replicas are not faulted."""
    text = design.DEFAULT.read_text()
    table = tomllib.loads(text)["bias"][CORNER]
    for key, value in (("vbleed", point.vbleed), ("vbleed_low", point.vbleed_low)):
        old = f"{key} = {table[key]:.4f}"
        assert old in text
        text = text.replace(old, f"{key} = {value:.4f}", 1)
    path.write_text(text)
    return path


def long_switch_runs(sized, folder):
    """The predicted tt point of the long switch, and the transient at both LO frequencies."""
    model, candidate, _, evaluation = sized
    point = sizing.long_switch(model, candidate, evaluation)[CORNER]
    corner = bench.load_corner(CORNER, faulted_sizes(folder / "sizes.toml", point))
    netlist = variants.named_variant(bench.read_netlist(SCHEMATIC), "long_switch")
    (main, _), (low, _) = bench.CASES
    figures = {}
    for label, frequency in bench.CASES:
        log, _ = bench.run_case(netlist, bench.corner_include(corner, label == low), folder / label, frequency,
                                probes=False)
        figures[label] = bench.case_figures(folder / label, frequency)
        if label == main:
            figures["i_b_ma"] = core_tran_post.operating_point(log, ("op_i_b_ma",))["op_i_b_ma"]
    return point, figures


def test_long_switch_against_the_transient_bench(sized, tmp_path):
    point, figures = long_switch_runs(sized, tmp_path)
    drop = figures["lo_500m"].cg_db - figures["lo_1g"].cg_db
    print(f"\nlong switch: I_B {point.i_b_ma:.3f} against {figures['i_b_ma']:.3f} mA, gain "
          f"{point.cg_schematic_db:.2f} against {figures['lo_1g'].cg_db:.2f} dB, drop "
          f"{point.cg_schematic_low_db - point.cg_schematic_db:.2f} against {drop:.2f} dB")
    assert figures["i_b_ma"] == pytest.approx(point.i_b_ma, rel=CURRENT_BOUND)
    assert abs(point.cg_schematic_db - figures["lo_1g"].cg_db) < GAIN_BOUND_DB
    assert abs(point.cg_schematic_low_db - point.cg_schematic_db - drop) < DROP_BOUND_DB


@pytest.mark.xfail(strict=True, reason="listed miss: the drop model reads the long-switch drop at tt "
                   "about twice the transient's (0.77 against 0.38 dB), ilmos:proof:long_switch_drop")
def test_long_switch_drop_within_a_factor_of_one_and_a_half(sized, tmp_path):
    point, figures = long_switch_runs(sized, tmp_path)
    drop = figures["lo_500m"].cg_db - figures["lo_1g"].cg_db
    assert 1 / 1.5 < (point.cg_schematic_low_db - point.cg_schematic_db) / drop < 1.5
