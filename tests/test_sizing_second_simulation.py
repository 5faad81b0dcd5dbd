import numpy as np
import pytest

from ilmos import sizing, spice

from test_sizing import ROOT, SPEC, TABLES

STEP = 0.005                # V, of the ngspice sweeps


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if not (TABLES / "index.json").is_file():
        pytest.fail("no device tables; run make tables")
    model = sizing.load_model(SPEC, TABLES, tmp_path_factory.mktemp("size"))
    candidate, law, _ = sizing.read_sizing(ROOT / "design" / "swgm_core.toml")
    return model, candidate, model.evaluate(candidate, law)


def pair_point(model, candidate, evaluation, name):
    corner = {corner.name: corner for corner in SPEC.corners}[name]
    v_xa = corner.vdd - candidate.v_sd3
    v_sd1 = v_xa - candidate.v_if
    curve = model.lookup.curve(sizing.PMOS, corner.process, corner.temperature, candidate.pair_l_um,
                               candidate.v_sd3, v_sd1)
    half = evaluation.points[name].i_b_ma * 1e-3 / 2 / candidate.pair_w_um
    return corner, v_xa, v_sd1, curve, half, model.lookup.gate_for_current(curve, half)["v_gs"]


def sweep(folder, corner, body, source, start, stop):
    deck = "\n".join([f"{corner.name} sweep", f".lib cornerMOSlv.lib mos_{corner.process}",
                      f".temp {corner.temperature}", body, ".control", "set num_threads=1",
                      f"dc {source} {start:.4f} {stop:.4f} {STEP}", "wrdata sweep.txt i(vout)", ".endc",
                      ".end", ""])
    spice.run(deck, folder, "sweep")
    data = np.loadtxt(folder / "sweep.txt", ndmin=2)
    if data.shape[0] < 10:
        pytest.fail(f"{folder}: the sweep wrote {data.shape[0]} points")
    return data[:, 0], data[:, 1]


def test_output_conductance_curvature_against_ngspice(sized, tmp_path):
    # the pair's g_ds around its ss_hot point over the two-tone swing, from the tables'
    # g_ds column and from a 5 mV drain sweep of the same device
    model, candidate, evaluation = sized
    corner, v_xa, v_sd1, _, _, v_sg = pair_point(model, candidate, evaluation, "ss_hot")
    body = "\n".join([f"VS s 0 {v_xa}", f"VB b 0 {corner.vdd}", f"VG g 0 {v_xa - v_sg}", "VD d 0 0",
                      "Vout d o 0",
                      f"X1 o g s b sg13_lv_pmos w=5u l={candidate.pair_l_um}u ng=1 m={candidate.pair_fingers}"])
    span = 3 * sizing.OUTPUT_STEP
    drain, current = sweep(tmp_path, corner, body, "VD", v_xa - v_sd1 - span, v_xa - v_sd1 + span)
    v_sd = v_xa - drain
    simulated = np.polynomial.Polynomial.fit(v_sd - v_sd1, np.gradient(np.abs(current), v_sd), 2).convert().coef

    offsets = sizing.OUTPUT_STEP * np.arange(-3, 4)
    tables = [model.lookup.conductance(sizing.PMOS, corner.process, corner.temperature, candidate.pair_l_um,
                                       candidate.v_sd3, v_sd1 + offset, v_sg) * candidate.pair_w_um
              for offset in offsets]
    predicted = np.polynomial.Polynomial.fit(offsets, tables, 2).convert().coef
    print(f"\ng_ds, dg_ds/dV, d2g_ds/dV2: tables {predicted}, ngspice {simulated}")
    assert predicted[0] == pytest.approx(simulated[0], rel=0.03)
    assert predicted[1] == pytest.approx(simulated[1], rel=0.15)
    assert predicted[2] == pytest.approx(simulated[2], rel=0.3)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_pair_cubic_against_ngspice(sized, tmp_path, name):
    # a3/a1 of the pair's differential current with an ideal tail, by a DC sweep of the
    # differential gate voltage
    model, candidate, evaluation = sized
    corner, v_xa, v_sd1, curve, half, v_sg = pair_point(model, candidate, evaluation, name)
    a1, a3 = sizing.input_cubic(model.lookup, curve, v_sg, half)
    vb = v_xa - v_sg
    device = f"sg13_lv_pmos w=5u l={candidate.pair_l_um}u ng=1 m={candidate.pair_fingers}"
    body = "\n".join([f"VDD vdd 0 {corner.vdd}", f"IT vdd xa {2 * half * candidate.pair_w_um}",
                      f"VDP dp 0 {v_xa - v_sd1}", "VIN in 0 0", f"EP g1 0 in 0 0.5", f"EN g2 0 in 0 -0.5",
                      f"VCP g1 gp {-vb}", f"VCN g2 gn {-vb}",
                      f"X1 o1 gp xa vdd {device}", f"X2 o2 gn xa vdd {device}",
                      "Vout o1 dp 0", "V2 o2 dp 0"])
    v, i_1 = sweep(tmp_path, corner, body, "VIN", -0.08, 0.08)
    # i(V2) mirrors i(vout) about the tail current, so the difference is twice i(vout) less I_B
    coefficients = np.polyfit(v, 2 * i_1, 5)
    print(f"\n{name}: a3/a1 tables {a3 / a1:.3f}, ngspice {coefficients[-4] / coefficients[-2]:.3f}")
    assert abs(a1) * candidate.pair_w_um == pytest.approx(abs(coefficients[-2]), rel=0.03)
    assert a3 / a1 == pytest.approx(coefficients[-4] / coefficients[-2], rel=0.05)
