import klayout.db as db
import pytest

from ilmos.design import load_sizes
from ilmos.layout import devices


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        devices.generate(tmp_path, load_sizes())


def test_wrong_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="Magic setup not found"):
        devices.generate(tmp_path, load_sizes())


def test_extblock_needs_a_resistor_implant(tmp_path):
    layout = db.Layout()
    layout.create_cell("load").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "load.gds"
    layout.write(str(path))
    with pytest.raises(RuntimeError, match="no pSD"):
        devices.add_extblock(path)


def test_generated_cells(tmp_path):
    table = devices.generate(tmp_path, load_sizes())
    assert [name for name, _, _ in table] == ["pair_unit", "pair_dummy", "tail", "load"]
    layout = db.Layout()
    layout.read(str(tmp_path / "load.gds"))
    cell = layout.top_cell()
    extblock = db.Region(cell.begin_shapes_rec(layout.layer(*devices.EXTBLOCK)))
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*devices.PSD)))
    assert not extblock.is_empty() and (psd - extblock).is_empty()

    # eight fingers of 5 um in a pair unit, with Activ 5 um tall
    layout = db.Layout()
    layout.read(str(tmp_path / "pair_unit.gds"))
    cell = layout.top_cell()
    gate = (db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
            & db.Region(cell.begin_shapes_rec(layout.layer(1, 0))))
    assert gate.count() == 8
    assert gate.area() * layout.dbu ** 2 == pytest.approx(8 * 5.0 * 0.13, rel=1e-6)
