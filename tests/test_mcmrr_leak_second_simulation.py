import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from ilmos import design, mismatch, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_core_tran as bench  # noqa: E402
import run_mismatch_compare as compare  # noqa: E402

TABLES = ROOT / "build" / "tables"
CORNER = "tt"
DL_NM = 2.0                 # the kit's sigma of the l draw
GATE_OFFSET_V = 1e-3
# A factor of 2 in the charge that turns the leak halves its 13 degree turn, and a charge
# of the wrong sign turns it the other way, so a 4 degree bound catches both.
TURN_BOUND_DEG = 4.0
MCMRR_BOUND_DB = 2.0
DRAIN_BOUND = {"g_o": 0.03, "x_gate": 0.05, "x_common": 0.1}
SLOPE_BOUND = 0.2


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if not (TABLES / "index.json").is_file():
        pytest.fail("no device tables; run make tables")
    model = sizing.load_model(sizing.read_limits(), TABLES, tmp_path_factory.mktemp("size"))
    candidate, law, _ = sizing.read_sizing(design.DEFAULT)
    point = model.evaluate(candidate, law).points[CORNER]
    return model, candidate, point, point.v_sg1


# ONE PAIR DEVICE
# The gate alone, then the gate and the source together, are driven at the MCMRR tone
# with the drain held. The imaginary drain current over omega is the overlap C_gd plus the
# channel's C_dg, and then C_gd plus C_dd - C_db.

DEVICE_DECK = """\
* one sized pair device, gate and source driven at the common-mode tone
.lib cornerMOSlv.lib mos_tt
.temp 27
Vb b 0 DC {vdd}
Vd d 0 DC {v_if}
Vs s 0 DC {v_xa} AC {source}
Vg g s DC {gate} {gate_ac}
X0 d g s b sg13_lv_pmos w=5u l={l_um}u ng=1 m={fingers}
.control
set num_threads=1
set numdgt=10
op
print @n.x0.nsg13_lv_pmos[cgdol]
ac lin 1 {frequency} {frequency}
let drain_re = real(i(vd))
let drain_im = imag(i(vd))
print drain_re drain_im
quit
.endc
.end
"""


def device_run(folder, candidate, point, v_gs, l_um, common):
    # the gate source rides on the source, so the common drive is the source's alone
    deck = DEVICE_DECK.format(vdd=1.2, v_if=point.v_if, v_xa=point.v_xa, gate=-v_gs, l_um=f"{l_um:.4f}",
                              fingers=candidate.pair_fingers, frequency=mismatch.F_CM,
                              source="1" if common else "0", gate_ac="" if common else "AC 1")
    log = spice.run(deck, folder, "device")
    figures = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}
    omega = 2 * math.pi * mismatch.F_CM
    return (figures["drain_re"], figures["drain_im"] / omega - figures["@n.x0.nsg13_lv_pmos[cgdol]"])


def test_pair_drain_against_one_device(sized, tmp_path):
    model, candidate, point, v_gs = sized
    drain = model.drains(candidate, point)["schematic"]
    runs = {(l_um, common): device_run(tmp_path / f"{l_um}_{common}", candidate, point, v_gs, l_um, common)
            for l_um in (candidate.pair_l_um, candidate.pair_l_um + DL_NM * 1e-3) for common in (False, True)}
    nominal = candidate.pair_l_um
    g_o, x_common = runs[nominal, True]
    g_m, x_gate = runs[nominal, False]
    print(f"\ng_o {g_o * 1e3:.4f} against {drain.g_o * 1e3:.4f} mS, C_dg {x_gate * 1e15:.2f} against "
          f"{drain.x_gate * 1e15:.2f} fF, C_dd - C_db {x_common * 1e15:.3f} against {drain.x_common * 1e15:.3f} fF")
    assert g_m == pytest.approx(-point.g_m_ms * 1e-3, rel=0.02)
    assert g_o == pytest.approx(drain.g_o, rel=DRAIN_BOUND["g_o"])
    assert x_gate == pytest.approx(drain.x_gate, rel=DRAIN_BOUND["x_gate"])
    assert x_common == pytest.approx(drain.x_common, rel=DRAIN_BOUND["x_common"])

    step = math.log(1 + DL_NM * 1e-3 / nominal)
    longer = runs[nominal + DL_NM * 1e-3, False][1], runs[nominal + DL_NM * 1e-3, True][1]
    for name, found, slope in (("x_gate", longer[0] / x_gate, drain.slopes_l[1]),
                               ("x_common", longer[1] / x_common, drain.slopes_l[2])):
        print(f"{name}: log-L slope {math.log(found) / step:.3f} against {slope:.3f}")
        assert math.log(found) / step == pytest.approx(slope, rel=SLOPE_BOUND)


# THE CORE
# M1 alone carries a gate offset, or a longer channel, in the MCMRR bench's quasi-static ac
# run. The l draw turns the leak against the threshold's because it moves the channel charge.

def offset_gate(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XM1 "))
    return netlist.replace(line, line.replace(" RFP ", " RFP_OFFSET ", 1)
                           + f"\nVOFFSET RFP_OFFSET RFP DC {-GATE_OFFSET_V:g}")


def longer_channel(netlist, l_um):
    line = next(line for line in netlist.splitlines() if line.startswith("XM1 "))
    changed = line.replace(f" l={l_um:g}u ", f" l={l_um + DL_NM * 1e-3:.4f}u ", 1)
    assert changed != line
    return netlist.replace(line, changed)


def leak(sample):
    return (sample.gcm_a - sample.gcm_b) / (sample.gdm_a - sample.gdm_b)


@pytest.fixture(scope="module")
def bench_leaks(sized, tmp_path_factory):
    _, candidate, _, _ = sized
    include = compare.mismatch_include(bench.load_corner(CORNER)).replace(
        ".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerMOSlv.lib mos_tt")
    netlist = bench.read_netlist(compare.NETLISTS["schematic"])
    folder = tmp_path_factory.mktemp("leak")
    samples = {}
    for name, text in (("offset", offset_gate(netlist)), ("length", longer_channel(netlist, candidate.pair_l_um))):
        log, _ = bench.run_beside_core(compare.DECK, compare.NAME, text, include, folder / name)
        samples[name] = compare.sample_from_log(log, 1)
    return {name: leak(sample) for name, sample in samples.items()}


def model_leaks(model, candidate, point, form="schematic"):
    bias = sizing.core_bias(point, form, drains=model.drains(candidate, point))
    sensitivity = model.fits["sg13_lv_pmos"].draw_sensitivity(candidate.pair_l_um)
    leaks = {}
    for name, shift, drawn in (("offset", (-GATE_OFFSET_V, 0.0), (0.0, 0.0)),
                               ("length", tuple(sensitivity @ np.array([0.0, DL_NM])), (0.0, DL_NM))):
        shifts_all = np.zeros((1, len(mismatch.DEVICES), 2))
        drawn_all = np.zeros_like(shifts_all)
        shifts_all[0, 0], drawn_all[0, 0] = shift, drawn
        leaks[name] = 1 / complex(mismatch.core_mcmrr(bias, shifts_all, drawn_all)[0][0])
    return leaks


def turn(leaks):
    """The angle from the offset's leak to the l draw's, folded so that antiphase is 0."""
    return (math.degrees(cmath.phase(leaks["length"] / leaks["offset"])) % 360) - 180


def test_l_draw_turns_the_leak_as_the_bench_does(sized, bench_leaks):
    model, candidate, point, _ = sized
    predicted = model_leaks(model, candidate, point)
    print(f"\nturn of the l draw's leak: model {turn(predicted):+.2f}, bench {turn(bench_leaks):+.2f} degrees")
    for name in predicted:
        print(f"{name}: model {-20 * math.log10(abs(predicted[name])):.2f} dB, bench "
              f"{-20 * math.log10(abs(bench_leaks[name])):.2f} dB")
        assert abs(20 * math.log10(abs(predicted[name] / bench_leaks[name]))) < MCMRR_BOUND_DB
    assert abs(turn(predicted) - turn(bench_leaks)) < TURN_BOUND_DEG


def test_one_phase_does_not_turn(sized):
    """Without the drawn w and l the model's l draw leaks at the threshold's phase, which the
    bench's 13 degree turn refutes."""
    model, candidate, point, _ = sized
    bias = sizing.core_bias(point, "schematic")
    sensitivity = model.fits["sg13_lv_pmos"].draw_sensitivity(candidate.pair_l_um)
    leaks = {}
    for name, shift in (("offset", (-GATE_OFFSET_V, 0.0)), ("length", tuple(sensitivity @ np.array([0.0, DL_NM])))):
        shifts_all = np.zeros((1, len(mismatch.DEVICES), 2))
        shifts_all[0, 0] = shift
        leaks[name] = 1 / complex(mismatch.core_mcmrr(bias, shifts_all)[0][0])
    assert abs(turn(leaks)) < 0.5
