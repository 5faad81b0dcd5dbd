from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ilmos.design import load_sizes
from ilmos.layout import measure, swgm_core
from ilmos.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
SCHEMATIC = ROOT / "build" / "xschem" / "swgm_core.spice"
FIRST_CUT_ROWS = (("M1", "M2", "M4", "M5", "M5", "M4", "M2", "M1"),
                  ("M5", "M4", "M2", "M1", "M1", "M2", "M4", "M5"))
PORTS = {"VDD", "VSS", "RFP", "RFN", "LOA", "LOB", "IFP", "IFN", "XA", "XB"}
SIDE_BY_SIDE_ROWS = (("M1", "M2", "M2", "M1", "M4", "M5", "M5", "M4"),
                     ("M2", "M1", "M1", "M2", "M5", "M4", "M4", "M5"))

# SYNTHETIC QUAD
# One finger a unit in the row order of the built core, units 4.8 um apart, rows at +-3 um
QUAD_ROWS = (("M1", "M2", "M4", "M5", "M5", "M4", "M2", "M1"),
             ("M2", "M1", "M5", "M4", "M4", "M5", "M1", "M2"))
QUAD_NETS = {"M1": ("RFP", "XA", "IFP"), "M2": ("RFN", "XA", "IFN"),
             "M4": ("RFN", "XB", "IFP"), "M5": ("RFP", "XB", "IFN")}
PAIR_A = ("M1", "M2")
PAIR_B = ("M4", "M5")


def synthetic_quad(shifted=(), dx=0.0, dy=0.0, leave_out=()):
    found = []
    for row, y in zip(QUAD_ROWS, (3.0, -3.0)):
        for index, name in enumerate(row):
            if name in leave_out:
                continue
            move_x, move_y = (dx, dy) if name in shifted else (0.0, 0.0)
            gate, source, drain = QUAD_NETS[name]
            found.append(measure.Finger(name, gate, source, drain, (index - 3.5) * 4.8 + move_x,
                                        y + move_y, 5.0, 0.13))
    return found


def off_centre(found):
    """Every first moment of a quad device that is not zero, as (device, axis, um)."""
    return [(name, axis, row[axis])
            for name, row in measure.device_moments(found).items()
            for axis in ("x", "y") if abs(row[axis]) > 1e-6]


def assert_pair_differences_vanish(found):
    for label, row in measure.pair_moments(found).items():
        for key, value in row.items():
            assert value == pytest.approx(0, abs=1e-6), (label, key)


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
    assert swgm_core.main(["--devices", str(DEVICES), "--schematic", str(SCHEMATIC),
                           "--out", str(out / "swgm_core.gds"),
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


def test_built_quad_cancels_first_and_second_moments(built):
    found = measure.fingers(built / "swgm_core.gds", SCHEMATIC)
    assert Counter(finger.device for finger in found) == {
        "M1": 32, "M2": 32, "M4": 32, "M5": 32, "M3": 16, "M6": 16, "dummy": 8}
    for label, row in measure.pair_moments(found).items():
        for key, value in row.items():
            assert value == pytest.approx(0, abs=1e-6), (label, key)


def test_built_quad_devices_share_one_centroid(built):
    found = measure.fingers(built / "swgm_core.gds", SCHEMATIC)
    rows = measure.device_moments(found)
    assert list(rows) == ["M1", "M2", "M4", "M5"]
    for name, row in rows.items():
        assert row["fingers"] == 32, name
        for key in ("x", "y", "dx", "dy"):
            assert row[key] == pytest.approx(0, abs=1e-6), (name, key)
    assert off_centre(found) == []


def test_synthetic_quad_is_centred():
    found = synthetic_quad()
    assert_pair_differences_vanish(found)
    assert off_centre(found) == []
    assert {row["fingers"] for row in measure.device_moments(found).values()} == {4}


@pytest.mark.parametrize("moved, still", [(PAIR_B, PAIR_A), (PAIR_A, PAIR_B)],
                         ids=["pair_b_moved", "pair_a_moved"])
def test_a_pair_shifted_as_a_whole_passes_the_differences_but_not_the_centroid(moved, still):
    # The moved pair holds 8 of the 16 fingers, so the common centre follows it by half the
    # shift of (0.4, -0.2) um. Each device then lies (0.2, -0.1) um off the centre, and with
    # 4 fingers a device its first moment is 4 x 0.2 = 0.8 um in x and 4 x -0.1 = -0.4 um in y,
    # with the opposite sign for the pair that stayed.
    found = synthetic_quad(shifted=moved, dx=0.4, dy=-0.2)
    assert_pair_differences_vanish(found)

    rows = measure.device_moments(found)
    for name in moved:
        assert rows[name]["x"] == pytest.approx(4 * 0.2, abs=1e-9)
        assert rows[name]["y"] == pytest.approx(4 * -0.1, abs=1e-9)
        assert rows[name]["dx"] == pytest.approx(0.2, abs=1e-9)
        assert rows[name]["dy"] == pytest.approx(-0.1, abs=1e-9)
    for name in still:
        assert rows[name]["x"] == pytest.approx(4 * -0.2, abs=1e-9)
        assert rows[name]["y"] == pytest.approx(4 * 0.1, abs=1e-9)
    assert {(name, axis) for name, axis, _ in off_centre(found)} == {
        (name, axis) for name in measure.QUAD for axis in ("x", "y")}


def test_pairs_placed_side_by_side_are_caught_on_the_built_gds(tmp_path, monkeypatch):
    # Pair A takes the left four units of each row and pair B the right four, so every pair
    # difference still cancels. M1 sits in units -3.5, -0.5, -2.5 and -1.5 pitches from the
    # centre, so with 8 fingers a unit its x moment is 8 (-8) 4.8 = -307.2 um.
    monkeypatch.setattr(swgm_core, "ROWS", SIDE_BY_SIDE_ROWS)
    assert swgm_core.main(["--devices", str(DEVICES), "--schematic", str(SCHEMATIC),
                           "--out", str(tmp_path / "side.gds"),
                           "--report", str(tmp_path / "side.md")]) == 0
    found = measure.fingers(tmp_path / "side.gds", SCHEMATIC)
    assert_pair_differences_vanish(found)
    rows = measure.device_moments(found)
    expected = 8 * (-3.5 - 0.5 - 2.5 - 1.5) * swgm_core.UNIT_PITCH
    for name, sign in (("M1", 1), ("M2", 1), ("M4", -1), ("M5", -1)):
        assert rows[name]["x"] == pytest.approx(sign * expected, abs=1e-6), name
        assert rows[name]["y"] == pytest.approx(0, abs=1e-6), name
    assert "| M4 | 32 | 307.2 | 0 | 9.6 | 0 |" in (tmp_path / "side.md").read_text()


def test_a_missing_quad_device_fails():
    with pytest.raises(measure.MeasureError, match="no finger of M5 in the layout"):
        measure.device_moments(synthetic_quad(leave_out=("M5",)))
    with pytest.raises(measure.MeasureError, match="no finger of M1 in the layout"):
        measure.device_moments(synthetic_quad(leave_out=("M1",)))
    with pytest.raises(measure.MeasureError, match="no pair finger in the layout"):
        measure.device_moments(synthetic_quad(leave_out=("M1", "M2", "M4", "M5")))
    with pytest.raises(measure.MeasureError, match="no pair finger in the layout"):
        measure.device_moments([])


def test_first_cut_row_order_leaves_a_second_moment(tmp_path, monkeypatch):
    # M1 sits in units at +-3.5 and +-0.5 unit pitches from the centre, M2 at +-2.5 and
    # +-1.5, so with 8 fingers a unit the x2 moments differ by 8 (25 - 17) 4.8^2 um2.
    monkeypatch.setattr(swgm_core, "ROWS", FIRST_CUT_ROWS)
    assert swgm_core.main(["--devices", str(DEVICES), "--schematic", str(SCHEMATIC),
                           "--out", str(tmp_path / "old.gds"),
                           "--report", str(tmp_path / "old.md")]) == 0
    rows = measure.pair_moments(measure.fingers(tmp_path / "old.gds", SCHEMATIC))
    expected = 8 * (25 - 17) * swgm_core.UNIT_PITCH ** 2
    assert rows["M1 - M2"]["xx"] == pytest.approx(expected, abs=1e-6)
    assert rows["M4 - M5"]["xx"] == pytest.approx(-expected, abs=1e-6)
    assert rows["(M1 - M2) - (M4 - M5)"]["xx"] == pytest.approx(2 * expected, abs=1e-6)
    assert rows["M1 - M2"]["x"] == pytest.approx(0, abs=1e-6)


def test_report_sizes_agree_with_the_sizing_file(built):
    sizes = load_sizes()
    text = (built / "report.md").read_text()
    pair = (f"| M1 | pair_unit | {sizes.pair_units} | {sizes.pair.fingers} | "
            f"{sizes.pair.w_finger_um:g} | {sizes.pair.l_um:g} | {sizes.pair.w_um:g} | RFP | XA, IFP |")
    tail = (f"| M3 | tail | 1 | {sizes.tail.fingers} | {sizes.tail.w_finger_um:g} | "
            f"{sizes.tail.l_um:g} | {sizes.tail.w_um:g} | LOA | VDD, XA |")
    load = f"| RL1 | load | 1 | {sizes.load_w_um:g} | {sizes.load_l_um:g} |"
    for line in (pair, tail, load):
        assert line in text


def test_a_changed_layout_changes_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(swgm_core, "ROWS", FIRST_CUT_ROWS)
    assert swgm_core.main(["--devices", str(DEVICES), "--schematic", str(SCHEMATIC),
                           "--out", str(tmp_path / "old.gds"),
                           "--report", str(tmp_path / "old.md")]) == 0
    assert (tmp_path / "old.md").read_text() != (ROOT / "doc" / "swgm_core_layout.md").read_text()
    assert "| M1 - M2 | 0 | 0 | 1474.56 | 0 | 0 |" in (tmp_path / "old.md").read_text()


def test_measure_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError, match="GDS .* is missing"):
        measure.fingers(tmp_path / "none.gds", SCHEMATIC)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage")
    with pytest.raises(measure.MeasureError, match="cannot read GDS"):
        measure.fingers(garbled, SCHEMATIC)
    with pytest.raises(measure.MeasureError, match="schematic netlist .* is missing"):
        measure.fingers(ROOT / "tests" / "cases" / "ring_pass.gds", tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt swgm_core VDD VSS\n.ends\n")
    with pytest.raises(measure.MeasureError, match="holds no sg13_lv MOS device"):
        measure.fingers(ROOT / "tests" / "cases" / "ring_pass.gds", empty)


def test_a_finger_of_no_schematic_device_is_listed_as_unmatched():
    # the ring cases carry gates on Activ but no labels, so no finger has a named net
    found = measure.fingers(ROOT / "tests" / "cases" / "ring_pass.gds", SCHEMATIC)
    assert {finger.device for finger in found} == {measure.UNMATCHED}
    assert all(finger.gate.startswith("$") for finger in found)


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
