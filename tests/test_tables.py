import json
import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from ilmos import spice
from ilmos.tables import lookup, sweep
from ilmos.tables.lookup import OutsideGrid, Tables
from ilmos.tables.sweep import Job, Sweep, TableError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SMALL = {"l_um": (0.13, 0.25, 0.5, 1.0, 2.0), "v_sb": (0.0, 0.3, 0.6),
         "v_ds": Sweep(0.1, 0.5, 0.1), "v_gs": Sweep(0.0, 1.0, 0.05)}


def built_tables():
    if not (BUILT / "index.json").is_file():
        pytest.fail("build/tables is missing; run 'make tables' first")
    return Tables(BUILT)


# SYNTHETIC TABLES

def synthetic(job, shape):
    """A table in the real format whose columns are smooth functions of the grid."""
    l_um, v_sb, v_ds, v_gs = (axis.ravel() for axis in np.meshgrid(
        np.array(job.l_um), np.array(job.v_sb), job.v_ds.values, job.v_gs.values, indexing="ij"))
    columns = {"l_um": l_um, "v_sb": v_sb, "v_ds": v_ds, "v_gs": v_gs}
    values = np.stack([shape(number, np.log(l_um), v_sb, v_ds, v_gs)
                       for number in range(len(lookup.INTERPOLATED))], axis=-1)
    if shape is not square_law:
        values = lookup.backward(values, {name: k for k, name in enumerate(lookup.INTERPOLATED)})
    columns |= dict(zip(lookup.INTERPOLATED, values.T))
    columns = lookup.derive(columns)
    return pd.DataFrame(columns, columns=sweep.COLUMNS)


def cubic(number, log_l, v_sb, v_ds, v_gs):
    # degree 3 or less in every variable, in the form that is interpolated (log I_D,
    # g_m/I_D and so on), so the interpolation is exact
    return (1 + 0.1 * number + log_l ** 3 - 0.5 * log_l + v_sb ** 2 + 0.3 * v_ds ** 3
            + 2 * v_gs ** 3 + v_gs * v_ds + 0.7 * v_sb * log_l)


def square_law(number, log_l, v_sb, v_ds, v_gs):
    overdrive = np.log1p(np.exp((v_gs - 0.4 - 0.2 * v_sb) / 0.05)) * 0.05
    current = 1e-4 * overdrive ** 2 * (1 + 0.1 * v_ds) / np.exp(log_l) + 1e-9
    values = {"id": current, "gm": 2e-4 * overdrive * (1 + 0.1 * v_ds) / np.exp(log_l)
              * (1 - np.exp(-overdrive / 0.05)) + 1e-9 / 0.04,
              "gds": 1e-5 + 0 * v_gs, "cgg_total": 1e-15 + 0 * v_gs}
    return values.get(lookup.INTERPOLATED[number], 1.0 + 0 * v_gs)


def write_set(folder, entries, grid=SMALL):
    folder.mkdir(parents=True, exist_ok=True)
    records = []
    for (device, corner, temperature), shape in entries.items():
        job = Job(device, corner, temperature, **grid)
        path = folder / sweep.table_name(device, corner, temperature)
        sweep.write_table(synthetic(job, shape), path)
        records.append({"device": device, "corner": corner, "temperature": temperature,
                        "file": path.name, "rows": job.points * len(job.units),
                        "sha256": spice.sha256(path)})
    index = {"kit": spice.KIT, "tables": records, "grid": {
        "l_um": list(grid["l_um"]), "v_sb": list(grid["v_sb"]),
        "v_ds": {"start": grid["v_ds"].start, "stop": grid["v_ds"].stop, "step": grid["v_ds"].step},
        "v_gs": {"start": grid["v_gs"].start, "stop": grid["v_gs"].stop, "step": grid["v_gs"].step},
    }}
    (folder / "index.json").write_text(json.dumps(index))
    return Tables(folder)


@pytest.fixture
def cubic_tables(tmp_path):
    return write_set(tmp_path, {("sg13_lv_pmos", "tt", 27): cubic})


# LOOKUP

def test_grid_point_is_the_table_row(cubic_tables):
    table = cubic_tables.table("sg13_lv_pmos", "tt", 27)
    row = table[(table.l_um == 0.5) & (table.v_sb == 0.3) & (table.v_ds == 0.2)
                & (table.v_gs == 0.45)].iloc[0]
    values = cubic_tables.at("sg13_lv_pmos", "tt", 27, l_um=0.5, v_ds=0.2, v_sb=0.3, v_gs=0.45)
    for name in sweep.COLUMNS:
        assert values[name] == pytest.approx(row[name], rel=1e-12), name


@pytest.mark.parametrize("point", [
    (0.14, 0.05, 0.15, 0.013), (0.7, 0.45, 0.37, 0.512), (1.9, 0.59, 0.49, 0.99),
    (0.13, 0.6, 0.1, 1.0), (2.0, 0.0, 0.5, 0.0)])
def test_cubic_is_interpolated_exactly(cubic_tables, point):
    l_um, v_sb, v_ds, v_gs = point
    values = cubic_tables.at("sg13_lv_pmos", "tt", 27, l_um=l_um, v_ds=v_ds, v_sb=v_sb, v_gs=v_gs)
    column = {name: number for number, name in enumerate(lookup.INTERPOLATED)}
    expected = lookup.backward([cubic(number, math.log(l_um), v_sb, v_ds, v_gs)
                                for number in range(len(column))], column)
    for name, number in column.items():
        assert values[name] == pytest.approx(expected[number], rel=1e-9), name
    assert values["id"] == pytest.approx(math.exp(cubic(column["id"], math.log(l_um), v_sb,
                                                        v_ds, v_gs)), rel=1e-9)


@pytest.mark.parametrize("bias, axis", [
    ({"l_um": 0.13 - 1e-6}, "L"), ({"l_um": 2.0 + 1e-6}, "L"), ({"l_um": 0.0}, "L"),
    ({"v_sb": -1e-6}, "V_SB"), ({"v_sb": 0.6 + 1e-6}, "V_SB"),
    ({"v_ds": 0.1 - 1e-6}, "V_DS"), ({"v_ds": 0.5 + 1e-6}, "V_DS"),
    ({"v_gs": -1e-6}, "V_GS"), ({"v_gs": 1.0 + 1e-6}, "V_GS"),
    ({"v_gs": math.nan}, "V_GS"),
])
def test_just_outside_the_grid_fails(cubic_tables, bias, axis):
    request = {"l_um": 0.5, "v_sb": 0.3, "v_ds": 0.3, "v_gs": 0.5} | bias
    with pytest.raises(OutsideGrid, match=axis):
        cubic_tables.at("sg13_lv_pmos", "tt", 27, **request)


def test_lookup_repeats_exactly(tmp_path):
    tables = write_set(tmp_path, {("sg13_lv_nmos", "tt", 27): square_law})
    bias = {"l_um": 0.3, "v_ds": 0.35, "v_sb": 0.2}
    first = tables.at("sg13_lv_nmos", "tt", 27, v_gs=0.637, **bias)
    for _ in range(5):
        assert tables.at("sg13_lv_nmos", "tt", 27, v_gs=0.637, **bias) == first
        assert tables.at("sg13_lv_nmos", "tt", 27, gm_id=first["gm_id"], **bias)["v_gs"] == \
            tables.at("sg13_lv_nmos", "tt", 27, gm_id=first["gm_id"], **bias)["v_gs"]


def test_grid_edges_are_inside(cubic_tables):
    values = cubic_tables.at("sg13_lv_pmos", "tt", 27, l_um=2.0, v_ds=0.5, v_sb=0.6, v_gs=1.0)
    assert math.isfinite(values["id"])


def test_temperature_off_the_grid_fails(cubic_tables):
    with pytest.raises(OutsideGrid, match="never interpolated"):
        cubic_tables.at("sg13_lv_pmos", "tt", 28, l_um=0.5, v_ds=0.3, v_sb=0.3, v_gs=0.5)


@pytest.mark.parametrize("device, corner, says", [
    ("sg13_lv_qmos", "tt", "unknown device"), ("sg13_lv_pmos", "typical", "unknown corner")])
def test_wrong_names_fail_in_lookup(cubic_tables, device, corner, says):
    with pytest.raises(TableError, match=says):
        cubic_tables.at(device, corner, 27, l_um=0.5, v_ds=0.3, v_sb=0.3, v_gs=0.5)


def test_one_of_gate_voltage_and_gm_id(cubic_tables):
    with pytest.raises(ValueError):
        cubic_tables.at("sg13_lv_pmos", "tt", 27, l_um=0.5, v_ds=0.3, v_sb=0.3)
    with pytest.raises(ValueError):
        cubic_tables.at("sg13_lv_pmos", "tt", 27, l_um=0.5, v_ds=0.3, v_sb=0.3, v_gs=0.5, gm_id=10)


def test_gm_id_gives_the_gate_voltage(tmp_path):
    tables = write_set(tmp_path, {("sg13_lv_nmos", "tt", 27): square_law})
    bias = {"l_um": 0.3, "v_ds": 0.35, "v_sb": 0.2}
    forward = tables.at("sg13_lv_nmos", "tt", 27, v_gs=0.637, **bias)
    back = tables.at("sg13_lv_nmos", "tt", 27, gm_id=forward["gm_id"], **bias)
    assert back["v_gs"] == pytest.approx(0.637, abs=1e-6)
    assert back["gm_id"] == pytest.approx(forward["gm_id"], rel=1e-9)


def test_gm_id_beyond_the_curve_fails(tmp_path):
    tables = write_set(tmp_path, {("sg13_lv_nmos", "tt", 27): square_law})
    bias = {"l_um": 0.3, "v_ds": 0.35, "v_sb": 0.2}
    curve = [tables.at("sg13_lv_nmos", "tt", 27, v_gs=v, **bias)["gm_id"]
             for v in np.linspace(0, 1, 201)]
    with pytest.raises(OutsideGrid, match="gm/ID"):
        tables.at("sg13_lv_nmos", "tt", 27, gm_id=max(curve) * 1.01, **bias)
    with pytest.raises(OutsideGrid, match="gm/ID"):
        tables.at("sg13_lv_nmos", "tt", 27, gm_id=curve[-1] * 0.99, **bias)


def test_worst_corner_both_orders(tmp_path):
    def low(*args):
        return cubic(*args)

    def high(*args):
        return cubic(*args) + 1.0

    tables = write_set(tmp_path, {("sg13_lv_pmos", "ss", 125): low,
                                  ("sg13_lv_pmos", "ff", -40): high})
    bias = {"l_um": 0.3, "v_ds": 0.35, "v_sb": 0.2, "v_gs": 0.6}
    for corners in ([("ss", 125), ("ff", -40)], [("ff", -40), ("ss", 125)]):
        least = tables.extreme("sg13_lv_pmos", "gm", corners, "min", **bias)
        most = tables.extreme("sg13_lv_pmos", "gm", corners, "max", **bias)
        assert (least.corner, least.temperature) == ("ss", 125)
        assert (most.corner, most.temperature) == ("ff", -40)
        assert least.value == tables.at("sg13_lv_pmos", "ss", 125, **bias)["gm"]
        assert most.value == tables.at("sg13_lv_pmos", "ff", -40, **bias)["gm"]
        assert most.value > 1.5 * least.value


def test_worst_corner_refuses_a_bad_pick(cubic_tables):
    bias = {"l_um": 0.3, "v_ds": 0.35, "v_sb": 0.2, "v_gs": 0.6}
    with pytest.raises(ValueError):
        cubic_tables.extreme("sg13_lv_pmos", "gm", [("tt", 27)], "worst", **bias)
    with pytest.raises(ValueError):
        cubic_tables.extreme("sg13_lv_pmos", "gain", [("tt", 27)], "min", **bias)
    with pytest.raises(ValueError):
        cubic_tables.extreme("sg13_lv_pmos", "gm", [], "min", **bias)


def test_changed_table_fails(cubic_tables):
    path = cubic_tables.folder / sweep.table_name("sg13_lv_pmos", "tt", 27)
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0xFF
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="differ from the index"):
        cubic_tables.table("sg13_lv_pmos", "tt", 27)


def test_table_with_missing_rows_fails(tmp_path):
    tables = write_set(tmp_path, {("sg13_lv_pmos", "tt", 27): cubic})
    path = tmp_path / sweep.table_name("sg13_lv_pmos", "tt", 27)
    sweep.write_table(pd.read_pickle(path).iloc[:-1], path)
    index = json.loads((tmp_path / "index.json").read_text())
    index["tables"][0]["sha256"] = spice.sha256(path)
    (tmp_path / "index.json").write_text(json.dumps(index))
    with pytest.raises(TableError, match="rows"):
        Tables(tmp_path).at("sg13_lv_pmos", "tt", 27, l_um=0.5, v_ds=0.3, v_sb=0.3, v_gs=0.5)


def test_missing_index_fails(tmp_path):
    with pytest.raises(TableError, match="no table index"):
        Tables(tmp_path)


def test_index_of_another_kit_fails(tmp_path):
    (tmp_path / "index.json").write_text(json.dumps({"kit": "nokit", "grid": {}, "tables": []}))
    with pytest.raises(TableError, match="nokit"):
        Tables(tmp_path)


# BUILD REQUESTS

@pytest.mark.parametrize("request_, says", [
    ({"devices": ["sg13_lv_qmos"]}, "unknown device"),
    ({"corners": ["typical"]}, "unknown corner"),
    ({"corners": ["tt_mismatch"]}, "unknown corner"),
    ({"temperatures": [85]}, "not on the grid"),
])
def test_wrong_request_fails(tmp_path, request_, says):
    with pytest.raises(TableError, match=says):
        sweep.build(tmp_path, **request_)
    assert not list(tmp_path.glob("*.pkl"))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        sweep.build(tmp_path, kit="nokit")


def test_corners_come_from_the_kit():
    assert sweep.kit_corners() == ("tt", "ss", "ff", "sf", "fs")


def test_deck_signs():
    nmos = sweep.deck(Job("sg13_lv_nmos", "ss", 125, **SMALL))
    pmos = sweep.deck(Job("sg13_lv_pmos", "ss", 125, **SMALL))
    assert "Vgs g 0 DC 0" in nmos and "Vgs 0 g DC 0" in pmos
    assert "Vsb4 0 b4 DC 0.3" in nmos and "Vsb4 b4 0 DC 0.3" in pmos
    assert ".lib cornerMOSlv.lib mos_ss" in nmos and ".temp 125" in nmos


# RAW FILES

TINY = {"l_um": (0.13, 0.5), "v_sb": (0.0, 0.3), "v_ds": Sweep(0.1, 0.3, 0.1),
        "v_gs": Sweep(0.0, 0.1, 0.01)}


@pytest.fixture(scope="module")
def tiny_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    job = Job("sg13_lv_pmos", "tt", 27, **TINY)
    spice.run(sweep.deck(job), folder, job.name)
    return job, (folder / f"{job.name}.raw").read_bytes()


def garble(data, kind, job):
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    if kind == "truncated":
        return data[:header_end + (len(data) - header_end) // 2]
    if kind == "short by one value":
        return data[:-8]
    if kind == "points":
        return data.replace(f"No. Points: {job.points}".encode(),
                            f"No. Points: {job.points - 1}".encode())
    if kind == "missing vector":
        return data.replace(b"nsg13_lv_pmos[gm]", b"nsg13_lv_pmos[gx]", 1)
    if kind == "nan":
        body = bytearray(data)
        body[header_end + 8 * 5:header_end + 8 * 6] = np.float64(np.nan).tobytes()
        return bytes(body)
    if kind == "empty":
        return b""
    if kind == "trailing bytes":
        return data + bytes(8)
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["truncated", "short by one value", "points", "missing vector",
                                  "nan", "empty", "trailing bytes"])
def test_garbled_raw_fails_without_a_table(tmp_path, monkeypatch, tiny_raw, kind):
    job, data = tiny_raw

    def fake_run(deck_text, folder, name, kit=spice.KIT):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.raw").write_bytes(garble(data, kind, job))
        return ""

    monkeypatch.setattr(sweep.spice, "run", fake_run)
    with pytest.raises(TableError):
        sweep.build(tmp_path, ["sg13_lv_pmos"], ["tt"], [27], grid=TINY)
    assert not list(tmp_path.glob("*.pkl")) and not list(tmp_path.glob("*.partial"))
    assert not (tmp_path / "index.json").exists()


def test_whole_raw_gives_a_table(tmp_path, monkeypatch, tiny_raw):
    job, data = tiny_raw

    def fake_run(deck_text, folder, name, kit=spice.KIT):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.raw").write_bytes(data)
        return ""

    monkeypatch.setattr(sweep.spice, "run", fake_run)
    record = sweep.build(tmp_path, ["sg13_lv_pmos"], ["tt"], [27], grid=TINY)
    assert record["tables"][0]["rows"] == 2 * 2 * 3 * 11


def test_ngspice_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "deck", lambda job: "* broken deck\nX1 d g s b nomos\n.end\n")
    with pytest.raises(TableError, match="ngspice"):
        sweep.build(tmp_path, ["sg13_lv_pmos"], ["tt"], [27], grid=TINY)
    assert not list(tmp_path.glob("*.pkl"))


# BUILT TABLES

def test_index_names_kit_models_and_grid():
    index = built_tables().index
    assert index["kit"] == "ihp-sg13g2"
    assert {Path(model["path"]).name for model in index["model_files"]} >= {
        "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "psp103.osdi"}
    assert index["grid"]["l_um"][:6] == [0.13, 0.15, 0.18, 0.25, 0.35, 0.5]
    assert {0.0, 0.3, 0.6} <= set(index["grid"]["v_sb"])
    assert len(index["tables"]) == 2 * 5 * 3


def test_rebuild_is_identical(tmp_path):
    tables = built_tables()
    sweep.build(tmp_path, ["sg13_lv_pmos"], ["tt"], [27], workers=1)
    entry = tables.entry("sg13_lv_pmos", "tt", 27)
    assert spice.sha256(tmp_path / entry["file"]) == entry["sha256"]


@pytest.mark.parametrize("temperature", sweep.TEMPERATURES)
def test_weak_inversion_gm_id_below_one_over_ut(temperature):
    # weak inversion here: 100 mV or more below threshold and above the tunnelling floor
    tables = built_tables()
    limit = CHARGE / (BOLTZMANN * (temperature + 273.15))
    highest = 0.0
    for device in sweep.DEVICES:
        for corner in sweep.kit_corners():
            table = tables.table(device, corner, temperature)
            weak = table[(table.v_gs <= table.vth - 0.1) & (table.id >= lookup.ID_FLOOR)]
            assert len(weak) > 1000
            assert weak.gm_id.max() < limit, (device, corner)
            assert weak.gm_id.max() > 0.7 * limit, (device, corner)
            above = table[table.gm_id >= limit]
            assert (above.id < lookup.ID_FLOOR).all(), (device, corner)
            highest = max(highest, weak.gm_id.max() / limit)
    print(f"\n{temperature} C: weak-inversion gm/ID is at most {highest:.3f} of 1/U_T "
          f"({limit:.2f} 1/V)")


def test_ft_is_gm_over_total_gate_capacitance():
    table = built_tables().table("sg13_lv_nmos", "ff", -40)
    expected = table.gm / (2 * math.pi * table.cgg_total)
    assert np.allclose(table.ft, expected, rtol=1e-12, atol=0)
    row = table.iloc[12345]
    assert row.ft == pytest.approx(row.gm / (2 * math.pi * (
        row.cgg_intr + row.cgs_ovl + row.cgd_ovl + row.cgb_ovl)), rel=1e-12)
