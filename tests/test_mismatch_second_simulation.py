import math
from pathlib import Path

import numpy as np
import pytest

from ilmos import mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "mismatch"
PAIRS = 40
FINGERS = 32
W_UM, L_UM = 5.0, 0.15
V_SG, V_SD = 0.55, 0.6          # gm/I_D near 12 1/V, where the core's pair runs
SEED = 11
# 40 samples put about 11 % of sampling error on a sigma, so a factor of 1.5 either way
# is some 3.6 of those errors and a factor of 2 always fails.
TOLERANCE = 1.5


@pytest.fixture(scope="module")
def fits():
    if not (BUILT / mismatch.FIT_FILE).is_file():
        pytest.fail("build/mismatch/mismatch_fit.json is missing; run make mismatch-fit")
    return mismatch.load_fit(BUILT)


def pair_deck(section, per_finger, pairs=PAIRS, gate=V_SG):
    """pairs of pMOS devices at one bias. A device is FINGERS one-finger instances on one drain
    source, or one instance with m = FINGERS."""
    lines = [f"* sg13_lv_pmos pairs against the mismatch fit, {section}",
             f".lib cornerMOSlv.lib {section}", ".temp 27", ".options reltol=1e-5 vntol=1e-9 gmin=1e-15",
             f"Vg 0 g DC {gate:g}"]
    names = []
    for pair in range(pairs):
        for side in ("a", "b"):
            name = f"vid{len(names)}"
            names.append(name)
            lines.append(f"{name} 0 d{side}{pair} DC {V_SD:g}")
            if per_finger:
                lines += [f"x{side}{pair}f{finger} d{side}{pair} g 0 0 sg13_lv_pmos w={W_UM:g}u "
                          f"l={L_UM:g}u ng=1 m=1" for finger in range(FINGERS)]
            else:
                lines.append(f"x{side}{pair} d{side}{pair} g 0 0 sg13_lv_pmos w={W_UM:g}u l={L_UM:g}u "
                             f"ng=1 m={FINGERS}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc Vg {0:g} {1:g} 0.005".format(gate - 0.005, gate + 0.005),
              "wrdata currents.txt " + " ".join(f"i({name})" for name in names), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, section, per_finger, pairs=PAIRS):
    spice.run(pair_deck(section, per_finger, pairs), folder, "pairs", seed=SEED)
    gate = np.array([V_SG - 0.005, V_SG, V_SG + 0.005])
    return mismatch.read_currents(folder / "currents.txt", 2 * pairs, gate)


@pytest.fixture(scope="module")
def gm_id(tmp_path_factory):
    currents = run(tmp_path_factory.mktemp("nominal"), "mos_tt", False, pairs=1)[:, 0]
    return math.log(currents[2] / currents[0]) / 0.01


def predicted(fits, gm_id, groups):
    covariance = fits["sg13_lv_pmos"].device(W_UM, L_UM, FINGERS, groups)
    one = covariance[1, 1] + gm_id ** 2 * covariance[0, 0] - 2 * gm_id * covariance[0, 1]
    return math.sqrt(2 * one)


def measured(currents):
    middle = currents[1]
    return float(np.std(np.log(middle[0::2] / middle[1::2]), ddof=1))


@pytest.mark.parametrize("per_finger", [True, False], ids=["one_finger_instances", "m32_instance"])
def test_fit_predicts_pair_current_mismatch(tmp_path, fits, gm_id, per_finger):
    sigma = measured(run(tmp_path, "mos_tt_mismatch", per_finger))
    groups = FINGERS if per_finger else 1
    ratio = predicted(fits, gm_id, groups) / sigma
    assert 1 / TOLERANCE < ratio < TOLERANCE, (sigma, ratio)


def test_a_model_without_the_instance_draw_misses_the_merged_pair(tmp_path, fits, gm_id):
    """Treating the m = 32 instance as 32 separate draws of w and l reads it far too well
    matched, so this comparison must fail it."""
    sigma = measured(run(tmp_path, "mos_tt_mismatch", False))
    assert predicted(fits, gm_id, FINGERS) / sigma < 1 / TOLERANCE
