from pathlib import Path

import numpy as np
import pytest

from ilmos import kf, spice

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "kf"
FREQUENCY = 100.0               # Hz, far below every fitted corner frequency

# One finger off the fit set, inside its L and overdrive ranges: the pMOS in the
# transconductor pair's region, the nMOS in the bleed's. Voltages are magnitudes.
CHECKS = {
    "pmos": {"device": "sg13_lv_pmos", "role": "pair", "w_um": 4.0, "l_um": 0.25,
             "v_gs": 0.48, "v_ds": 0.45},
    "nmos": {"device": "sg13_lv_nmos", "role": "bleed", "w_um": 8.0, "l_um": 1.25,
             "v_gs": 0.29, "v_ds": 0.5},
}

# The tolerance is a factor on predicted / simulated S_id in both directions. It is
# taken just above the largest residual factor of the device's own fit points, because
# the form Kf / (C_ox W L f) cannot do better anywhere in the range. Both stay below 2,
# so a factor-2 error in Kf, C_ox or the area fails.
TOLERANCE = {"sg13_lv_pmos": 1.6, "sg13_lv_nmos": 1.3}


@pytest.fixture(scope="module")
def record():
    if not (BUILT / kf.FIT_FILE).is_file():
        pytest.fail("build/kf/kf_fit.json is missing; run make kf-fit")
    return kf.load_fit(BUILT)


def noise_run(folder, device, w_um, l_um, v_gs, v_ds):
    forward = device == "sg13_lv_nmos"
    gate, drain = ("g 0", "d 0") if forward else ("0 g", "0 d")
    deck = (f"* {device} flicker noise against the Kf fit\n"
            ".lib cornerMOSlv.lib mos_tt\n.temp 27\n"
            f"Vg {gate} DC {v_gs:g} AC 1\nVd {drain} DC {v_ds:g}\n"
            f"X1 d g 0 0 {device} w={w_um:g}u l={l_um:g}u ng=1\n"
            "Hout out 0 Vd 1\n"
            ".control\nset num_threads=1\nop\n"
            f"let gm = @n.x1.n{device}[gm]\nlet vth = @n.x1.n{device}[vth]\n"
            "write op.raw gm vth\n"
            "noise v(out) Vg dec 1 10 1000\nsetplot previous\n"
            "write noise.raw onoise_spectrum\nquit\n.endc\n.end\n")
    spice.run(deck, folder, "check")
    op = spice.read_raw(folder / "op.raw", 1, ("gm", "vth"))
    spectrum = spice.read_raw(folder / "noise.raw", 3, ("frequency", "onoise_spectrum"))
    return float(op["gm"][0]), float(op["vth"][0]), spectrum


@pytest.mark.parametrize("case", CHECKS)
def test_drain_flicker_noise_from_the_fit(record, tmp_path, case):
    check = CHECKS[case]
    device = check["device"]
    entry = record["devices"][device]
    assert entry["residual"]["max_factor"] < TOLERANCE[device], \
        "the fit's own points spread more than the tolerance assumes"
    assert entry["c_ox"] == pytest.approx(kf.oxide_capacitance(device), rel=1e-12)

    gm, vth, spectrum = noise_run(tmp_path, device, check["w_um"], check["l_um"],
                                  check["v_gs"], check["v_ds"])
    fitted = [point for point in entry["points"] if point["role"] == check["role"]]
    overdrive = check["v_gs"] - vth
    assert not any(point["w_um"] == check["w_um"] and point["l_um"] == check["l_um"]
                   for point in entry["points"]), "the check point is a fit point"
    assert min(point["l_um"] for point in fitted) < check["l_um"] < \
        max(point["l_um"] for point in fitted)
    assert min(point["overdrive"] for point in fitted) < overdrive < \
        max(point["overdrive"] for point in fitted)
    assert min(point["v_ds"] for point in entry["points"]) <= check["v_ds"] <= \
        max(point["v_ds"] for point in entry["points"])

    index = int(np.argmin(np.abs(np.log(spectrum["frequency"] / FREQUENCY))))
    assert spectrum["frequency"][index] == pytest.approx(FREQUENCY, rel=1e-9)
    simulated = float(spectrum["onoise_spectrum"][index]) ** 2
    area = check["w_um"] * 1e-6 * check["l_um"] * 1e-6
    predicted = gm ** 2 * entry["kf"] / (entry["c_ox"] * area * FREQUENCY)
    ratio = predicted / simulated
    print(f"\n{device} W {check['w_um']:g} um, L {check['l_um']:g} um, V_GS {check['v_gs']:g} V "
          f"(overdrive {overdrive:.3f} V), V_DS {check['v_ds']:g} V at {FREQUENCY:g} Hz: "
          f"g_m {gm * 1e3:.4f} mS, S_id predicted {predicted:.4e} A^2/Hz, simulated "
          f"{simulated:.4e} A^2/Hz, ratio {ratio:.3f}")
    assert 1 / TOLERANCE[device] < ratio < TOLERANCE[device]
