from pathlib import Path

import klayout.db as db
import pytest

from ilmos.design import load_sizes
from ilmos.layout import swgm_core
from ilmos.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
PORTS = {"VDD", "VSS", "RFP", "RFN", "LOA", "LOB", "IFP", "IFN", "XA", "XB"}



def drawer():
    layout = db.Layout()
    layout.dbu = 0.001
    return swgm_core.Drawer(layout, layout.create_cell("t")), layout


def test_via_array_fills_the_box():
    # 1.0 x 0.8 um less 0.06 um each side leaves room for 2 x 2 vias at 0.41 um pitch
    draw, layout = drawer()
    draw.via_array(2, 0, 0, 1.0, 0.8)
    vias = list(draw.cell.shapes(layout.layer(*swgm_core.VIA[2])).each())
    assert len(vias) == 4
    for via in vias:
        box = via.dbox
        assert box.width() == pytest.approx(0.19) and box.height() == pytest.approx(0.19)
        assert box.left >= 0.06 - 1e-9 and box.right <= 0.94 + 1e-9


def test_via_array_refuses_a_box_too_small():
    draw, _ = drawer()
    with pytest.raises(ValueError, match="no room"):
        draw.via_array(3, 0, 0, 0.30, 1.0)


def test_missing_device_cells_fail(tmp_path):
    assert swgm_core.main(["--devices", str(tmp_path), "--out", str(tmp_path / "x.gds"),
                           "--report", str(tmp_path / "x.md")]) == 1


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not (DEVICES / "pair_unit.gds").is_file():
        pytest.fail("build/devices is missing: run make devices before the tests")
    out = tmp_path_factory.mktemp("layout")
    assert swgm_core.main(["--devices", str(DEVICES), "--out", str(out / "swgm_core.gds"),
                           "--report", str(out / "report.md")]) == 0
    return out


def test_every_port_and_tail_is_labelled_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "swgm_core.gds"))
    top = layout.cell("swgm_core")
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == PORTS


def test_quad_is_common_centroid():
    for name in ("M1", "M2", "M4", "M5"):
        places = [(k, row) for row, order in enumerate(swgm_core.ROWS)
                  for k, device in enumerate(order) if device == name]
        assert len(places) == load_sizes().pair_units
        mean_k = sum(k for k, _ in places) / len(places)
        mean_row = sum(row for _, row in places) / len(places)
        assert (mean_k, mean_row) == (3.5, 0.5)


def test_report_matches_the_committed_one(built):
    assert (built / "report.md").read_text() == (ROOT / "doc" / "swgm_core_layout.md").read_text()


def test_guard_ring_check_passes_on_the_built_core(built):
    ok, lines = guard_ring.check(built / "swgm_core.gds")
    assert ok, lines


def test_strip_pitch_mismatch_is_refused():
    layout = db.Layout()
    layout.read(str(DEVICES / "pair_unit.gds"))
    cell = layout.top_cell()
    swgm_core.check_strips(layout, cell, 8)
    with pytest.raises(ValueError, match="wiring expects"):
        swgm_core.check_strips(layout, cell, 6)


def test_resistor_needs_two_pads():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("load")
    cell.shapes(layout.layer(*swgm_core.METAL[2])).insert(db.DBox(0, 0, 1, 0.4))
    with pytest.raises(ValueError, match="two Metal2 terminal pads"):
        swgm_core.terminal_pads(layout, cell)
    cell.shapes(layout.layer(*swgm_core.METAL[2])).insert(db.DBox(0, 3, 1, 3.4))
    bottom, top = swgm_core.terminal_pads(layout, cell)
    assert bottom.bottom == pytest.approx(0) and top.bottom == pytest.approx(3)
