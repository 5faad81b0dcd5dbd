import klayout.db as db
import pytest

from ilmos.design import load_sizes
from ilmos.layers import ACTIV, GATPOLY, NWELL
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
    sizes = load_sizes()
    table = devices.generate(tmp_path, sizes)
    assert [name for name, _, _ in table] == ["pair_unit", "pair_dummy", "tail", "load",
                                              "bleed_unit", "bleed_dummy"]
    layout = db.Layout()
    layout.read(str(tmp_path / "load.gds"))
    cell = layout.top_cell()
    extblock = db.Region(cell.begin_shapes_rec(layout.layer(*devices.EXTBLOCK)))
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*devices.PSD)))
    assert not extblock.is_empty() and (psd - extblock).is_empty()

    # MOS CELLS
    # The optimiser resizes every device, so the finger counts and sizes come from the sizing
    # file. The pMOS cells carry N-well and pSD, the nMOS bleed cells neither.
    for name, fingers, mos, pmos in (
            ("pair_unit", sizes.unit_fingers, sizes.pair, True),
            ("pair_dummy", sizes.dummy_fingers, sizes.pair, True),
            ("tail", sizes.tail.fingers, sizes.tail, True),
            ("bleed_unit", sizes.bleed_unit_fingers, sizes.bleed, False),
            ("bleed_dummy", devices.BLEED_DUMMY_FINGERS, sizes.bleed, False)):
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        cell = layout.top_cell()
        gate = (db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
                & db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))))
        assert gate.count() == fingers, name
        assert gate.area() * layout.dbu ** 2 == pytest.approx(
            fingers * mos.w_finger_um * mos.l_um, rel=1e-6), name
        for layer in (NWELL, devices.PSD):
            drawn = not db.Region(cell.begin_shapes_rec(layout.layer(*layer))).is_empty()
            assert drawn == pmos, (name, layer)
