import math
from pathlib import Path

import numpy as np
import pytest

from ilmos import spice
from ilmos.tables import check, sweep
from ilmos.tables.lookup import Tables
from ilmos.tables.sweep import TableError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
POINTS = ROOT / "tests" / "cases" / "table_interpolation_points.csv"
W_UM = sweep.FINGER_W_UM
HEADER = "device,corner,temperature,l_um,v_sb,v_ds,v_gs\n"

# grid points: device, corner, temperature, L, V_SB, V_DS, V_GS
AC_BIASES = {
    "pmos": ("sg13_lv_pmos", "tt", 27, 0.13, 0.0, 0.5, 0.6),
    "nmos": ("sg13_lv_nmos", "ss", 125, 0.5, 0.3, 0.6, 0.7),
}
DC_BIASES = {
    "pmos": ("sg13_lv_pmos", "sf", 125, 0.25, 0.3, 0.3, 0.7),
    "nmos": ("sg13_lv_nmos", "ff", -40, 0.35, 0.15, 0.4, 0.65),
}


@pytest.fixture(scope="module")
def tables():
    if not (BUILT / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    return Tables(BUILT)


def device_lines(device, suffix, l_um, v_sb, v_ds, v_gs, gate_ac="", drain_ac=""):
    """One finger biased as in the table sweep, drain current through Vid<suffix>."""
    forward = sweep.DEVICES[device] > 0
    gate, drain, bulk = (f"{node}{suffix} 0" if forward != (node == "b") else f"0 {node}{suffix}"
                         for node in ("g", "d", "b"))
    return (f"Vg{suffix} {gate} DC {v_gs:g} {gate_ac}\n"
            f"Vd{suffix} {drain} DC {v_ds:g} {drain_ac}\n"
            f"Vb{suffix} {bulk} DC {v_sb:g}\n"
            f"Vid{suffix} d{suffix} x{suffix} DC 0\n"
            f"X{suffix} x{suffix} g{suffix} 0 b{suffix} {device} w={W_UM:g}u l={l_um:g}u ng=1\n")


# CAPACITANCE AND F_T BY AC

def ac_run(folder, device, corner, temperature, l_um, v_sb, v_ds, v_gs):
    bias = (l_um, v_sb, v_ds, v_gs)
    deck = (f"* {device} small-signal check of the tables, {corner}, {temperature} C\n"
            f".lib cornerMOSlv.lib mos_{corner}\n"
            f".temp {temperature}\n"
            + device_lines(device, "a", *bias, gate_ac="AC 1")
            + device_lines(device, "b", *bias, drain_ac="AC 1")
            + ".control\nset num_threads=1\nsave i(vga) i(vida) i(vgb)\n"
              "ac dec 10 1e6 1e12\nwrite ac.raw\nquit\n.endc\n.end\n")
    spice.run(deck, folder, "ac")
    return spice.read_raw(folder / "ac.raw", 61, ("frequency", "i(vga)", "i(vida)", "i(vgb)"))


def sample(waves, frequency):
    index = int(np.argmin(np.abs(np.log(waves["frequency"].real / frequency))))
    assert waves["frequency"][index].real == pytest.approx(frequency, rel=1e-9)
    return index


@pytest.mark.parametrize("case", AC_BIASES)
def test_capacitance_and_ft_by_ac(tables, tmp_path, case):
    device, corner, temperature, l_um, v_sb, v_ds, v_gs = AC_BIASES[case]
    table = tables.at(device, corner, temperature, l_um=l_um, v_ds=v_ds, v_sb=v_sb, v_gs=v_gs)
    waves = ac_run(tmp_path, *AC_BIASES[case])
    frequency = waves["frequency"].real

    # The pMOS sources are reversed as in the sweep. That flips both the drive and the
    # source current, so the admittance into the gate is -i(vg) for either device.
    low = sample(waves, 10e6)
    omega = 2 * math.pi * frequency[low]
    c_gg = -waves["i(vga)"][low].imag / omega
    c_gd = waves["i(vgb)"][low].imag / omega
    assert c_gg == pytest.approx(table["cgg_total"] * W_UM, rel=0.02)
    assert c_gd == pytest.approx(table["cgd_total"] * W_UM, rel=0.02)
    if case == "pmos":
        assert c_gg == pytest.approx(7.0e-15, rel=0.03)
        assert c_gg > 2 * table["cgg_intr"] * W_UM

    gain = np.abs(waves["i(vida)"] / waves["i(vga)"])
    mid = sample(waves, 100e6)
    ft_ac = frequency[mid] * gain[mid]
    assert ft_ac == pytest.approx(table["ft"], rel=0.10)

    # |h21| reaches 1 about 10 % above g_m/(2 pi C_gg), at 14.4 GHz against 12.8 GHz for
    # the pMOS and 5.7 GHz against 5.2 GHz for the nMOS, because C_gd feeds the gate drive
    # forward to the drain. f_T is therefore taken at 100 MHz and the crossing only printed.
    below = int(np.argmax(gain < 1))
    assert below > mid and gain[below] < 1
    slope = np.log(gain[below] / gain[below - 1]) / np.log(frequency[below] / frequency[below - 1])
    crossing = frequency[below - 1] * math.exp(-np.log(gain[below - 1]) / slope)
    print(f"\n{device} {corner} {temperature} C: C_gg {c_gg * 1e15:.3f} fF "
          f"(table {table['cgg_total'] * W_UM * 1e15:.3f}), C_gd {c_gd * 1e15:.3f} fF "
          f"(table {table['cgd_total'] * W_UM * 1e15:.3f}), f_T at 100 MHz "
          f"{ft_ac / 1e9:.2f} GHz (table {table['ft'] / 1e9:.2f}), |h21| = 1 at "
          f"{crossing / 1e9:.2f} GHz")


# CURRENT AND G_M BY OPERATING POINT

@pytest.mark.parametrize("case", DC_BIASES)
def test_current_and_gm_by_operating_point(tables, tmp_path, case):
    device, corner, temperature, l_um, v_sb, v_ds, v_gs = DC_BIASES[case]
    table = tables.at(device, corner, temperature, l_um=l_um, v_ds=v_ds, v_sb=v_sb, v_gs=v_gs)
    step = 1e-3
    deck = (f"* {device} operating point check of the tables, {corner}, {temperature} C\n"
            f".lib cornerMOSlv.lib mos_{corner}\n.temp {temperature}\n"
            + device_lines(device, "", l_um, v_sb, v_ds, v_gs)
            + f".control\nset num_threads=1\nsave i(vid)\n"
              f"dc Vg {v_gs - step:.4f} {v_gs + step:.4f} {step:g}\n"
              "write op.raw\nquit\n.endc\n.end\n")
    spice.run(deck, tmp_path, "op")
    current = sweep.DEVICES[device] * spice.read_raw(tmp_path / "op.raw", 3, ["i(vid)"])["i(vid)"]
    gm = (current[2] - current[0]) / (2 * step)
    print(f"\n{device} {corner} {temperature} C: I_D {current[1] * 1e6:.3f} uA "
          f"(table {table['id'] * W_UM * 1e6:.3f}), g_m {gm * 1e3:.4f} mS "
          f"(table {table['gm'] * W_UM * 1e3:.4f})")
    assert current[1] == pytest.approx(table["id"] * W_UM, rel=0.01)
    assert gm == pytest.approx(table["gm"] * W_UM, rel=0.01)


# INTERPOLATION OFF THE GRID

def test_interpolation_report(tables, tmp_path):
    points = check.read_points(POINTS)
    assert len(points) == 20
    results = check.compare(points, tables, tmp_path / "runs")
    report = check.write_report(results, tmp_path / "interpolation.txt", BUILT, POINTS)
    errors = results[[f"{quantity}_error" for quantity in check.QUANTITIES]].to_numpy()
    assert np.all(np.isfinite(errors))
    assert report.is_file()
    print()
    for quantity, (error, point) in check.worst(results).items():
        print(f"worst {check.QUANTITIES[quantity]} error {error:+.2e} at {point.label()}")


# POINTS FILE ERRORS

def test_missing_points_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        check.read_points(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(",v_gs", "") + "sg13_lv_nmos,tt,27,0.6,0.1,0.45\n", "no column v_gs"),
    (HEADER + "sg13_lv_nmos,tt,27,0.6,0.1,0.45,0.5x\n", "not a number"),
    (HEADER + "sg13_lv_nmos,tt,27,0.6,nan,0.45,0.505\n", "not finite"),
    (HEADER + "sg13_lv_nmos,tt,27,0.6,0.1,0.45\n", "field count"),
    (HEADER + "sg13_hv_nmos,tt,27,0.6,0.1,0.45,0.505\n", "unknown device"),
    (HEADER + "sg13_lv_nmos,typ,27,0.6,0.1,0.45,0.505\n", "unknown corner"),
])
def test_bad_points_file_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        check.read_points(path)
