import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ilmos import equations, spice
from ilmos.diffusion import Junction
from ilmos.tables import check, sweep
from ilmos.tables.lookup import Tables
from ilmos.tables.sweep import TableError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
FAULTS = ROOT / "tests" / "faults" / "tables"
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


def device_lines(device, suffix, l_um, v_sb, v_ds, v_gs, gate_ac="", drain_ac="", source_ac=None,
                 instance=""):
    """One finger biased as in the table sweep, drain current through Vid<suffix>.

    With source_ac the source sits on its own 0 V source that carries the AC drive."""
    forward = sweep.DEVICES[device] > 0
    gate, drain, bulk = (f"{node}{suffix} 0" if forward != (node == "b") else f"0 {node}{suffix}"
                         for node in ("g", "d", "b"))
    source = "0" if source_ac is None else f"s{suffix}"
    lines = (f"Vg{suffix} {gate} DC {v_gs:g} {gate_ac}\n"
             f"Vd{suffix} {drain} DC {v_ds:g} {drain_ac}\n"
             f"Vb{suffix} {bulk} DC {v_sb:g}\n"
             f"Vid{suffix} d{suffix} x{suffix} DC 0\n"
             f"X{suffix} x{suffix} g{suffix} {source} b{suffix} {device} w={W_UM:g}u l={l_um:g}u ng=1 "
             f"{instance}\n")
    if source_ac is not None:
        lines += f"Vs{suffix} s{suffix} 0 DC 0 {source_ac}\n"
    return lines


# CAPACITANCE AND F_T BY AC
# a inner finger: 5 um by 0.38 um shared with its neighbour, half of it on this finger
SHARED = Junction(area_um2=0.95, sti_um=0.38, gate_um=5.0)
SHARED_INSTANCE = "as=0.95p ad=0.95p ps=5.38u pd=5.38u"
POST = "pre_layout=0"
UNITS = {  # suffix: drive, instance parameters
    "a": ("gate", ""), "b": ("drain", ""), "c": ("source", ""),
    "d": ("source", SHARED_INSTANCE), "e": ("drain", SHARED_INSTANCE),
    "f": ("source", f"{SHARED_INSTANCE} {POST}"), "g": ("gate", POST),
}
CURRENTS = ("i(vga)", "i(vida)", "i(vgb)", "i(vidb)", "i(vsc)", "i(vsd)", "i(vide)", "i(vsf)", "i(vgg)")


def ac_run(folder, device, corner, temperature, l_um, v_sb, v_ds, v_gs):
    bias = (l_um, v_sb, v_ds, v_gs)
    lines = ""
    for suffix, (drive, instance) in UNITS.items():
        lines += device_lines(device, suffix, *bias, gate_ac="AC 1" if drive == "gate" else "",
                              drain_ac="AC 1" if drive == "drain" else "",
                              source_ac="AC 1" if drive == "source" else None, instance=instance)
    deck = (f"* {device} small-signal check of the tables, {corner}, {temperature} C\n"
            f".lib cornerMOSlv.lib mos_{corner}\n"
            f".temp {temperature}\n"
            + lines
            + f".control\nset num_threads=1\nsave {' '.join(CURRENTS)}\n"
              "ac dec 10 1e6 1e12\nwrite ac.raw\nquit\n.endc\n.end\n")
    spice.run(deck, folder, "ac")
    return spice.read_raw(folder / "ac.raw", 61, ("frequency",) + CURRENTS)


def sample(waves, frequency):
    index = int(np.argmin(np.abs(np.log(waves["frequency"].real / frequency))))
    assert waves["frequency"][index].real == pytest.approx(frequency, rel=1e-9)
    return index


def node_capacitances(waves, device, frequency=10e6):
    """C_gg, C_gd, C_dd and C_ss of every unit from its own drive, in F.

    The pMOS gate and drain sources are reversed as in the sweep, which flips both the
    drive and the current, so the admittance into the gate is -i(vg) for either device
    and into the drain polarity x i(vid) with the drive's sign. The source drive is never
    reversed, so the admittance into the source is -i(vs)."""
    low = sample(waves, frequency)
    omega = 2 * math.pi * waves["frequency"][low].real
    polarity = sweep.DEVICES[device]

    def imaginary(name, sign=1):
        return sign * waves[name][low].imag / omega

    return {
        "c_gg": imaginary("i(vga)", -1), "c_gd": imaginary("i(vgb)"),
        "c_dd": imaginary("i(vidb)", polarity), "c_ss": imaginary("i(vsc)", -1),
        "c_ss_shared": imaginary("i(vsd)", -1), "c_dd_shared": imaginary("i(vide)", polarity),
        "c_ss_shared_post": imaginary("i(vsf)", -1), "c_gg_post": imaginary("i(vgg)", -1),
    }


def check_node_capacitances(tables, folder, case, tolerance=0.02):
    """Every capacitance column that C_P and the gate drive read, against one .ac run."""
    device, corner, temperature, l_um, v_sb, v_ds, v_gs = AC_BIASES[case]
    table = tables.at(device, corner, temperature, l_um=l_um, v_ds=v_ds, v_sb=v_sb, v_gs=v_gs)
    waves = ac_run(folder, *AC_BIASES[case])
    measured = node_capacitances(waves, device)
    expected = {
        "c_gg": table["cgg_total"] * W_UM,
        "c_gd": table["cgd_total"] * W_UM,
        "c_dd": table["cdd_total"] * W_UM,
        "c_ss": table["css_total"] * W_UM,
        "c_ss_shared": equations.node_capacitance(table, "source", W_UM, SHARED),
        "c_dd_shared": equations.node_capacitance(table, "drain", W_UM, SHARED),
        "c_ss_shared_post": equations.node_capacitance(table, "source", W_UM, SHARED, "extracted"),
        "c_gg_post": (table["cgg_intr_post"] + table["cgs_ovl_post"] + table["cgd_ovl_post"]
                      + table["cgb_ovl_post"]) * W_UM,
    }
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=tolerance), name
    worst = max(abs(measured[name] / value - 1) for name, value in expected.items())
    print(f"\n{device} {corner} {temperature} C: largest node-capacitance difference {worst:.1e}")
    return waves, table, measured


@pytest.mark.parametrize("case", AC_BIASES)
def test_capacitance_and_ft_by_ac(tables, tmp_path, case):
    device = AC_BIASES[case][0]
    waves, table, measured = check_node_capacitances(tables, tmp_path, case)
    frequency = waves["frequency"].real
    if case == "pmos":
        assert measured["c_gg"] == pytest.approx(7.0e-15, rel=0.03)
        assert measured["c_gg"] > 2 * table["cgg_intr"] * W_UM
    # the source junction sits at V_SB and the drain junction at V_SB + V_DS, so their
    # columns differ by more than the tolerance and a swap of the two is seen
    assert abs(table["csb_junc"] / table["cdb_junc"] - 1) > 0.1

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
    print(f"\n{device} {case}: " + ", ".join(f"{name} {value * 1e15:.3f} fF"
                                             for name, value in measured.items())
          + f", f_T at 100 MHz {ft_ac / 1e9:.2f} GHz (table {table['ft'] / 1e9:.2f}), "
            f"|h21| = 1 at {crossing / 1e9:.2f} GHz")


def patched_tables(name, folder):
    """Tables of pMOS tt 27 C built by a copy of the package with one planted bug."""
    shutil.copytree(ROOT / "ilmos", folder / "ilmos", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-F0", "-i", str(FAULTS / f"{name}.patch")], cwd=folder,
                   check=True, capture_output=True)
    out = folder / "tables"
    build = (f"from ilmos.tables import sweep; "
             f"sweep.build({str(out)!r}, ['sg13_lv_pmos'], ['tt'], [27], workers=1)")
    subprocess.run([sys.executable, "-c", build], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, PYTHONPATH=str(folder)))
    return Tables(out)


def test_swapped_junctions_are_caught(tmp_path):
    assert (FAULTS / "junctions_swapped.patch").read_text().startswith("Deliberate test bug")
    swapped = patched_tables("junctions_swapped", tmp_path)
    with pytest.raises(AssertionError, match="c_dd|c_ss"):
        check_node_capacitances(swapped, tmp_path / "ac", "pmos")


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
