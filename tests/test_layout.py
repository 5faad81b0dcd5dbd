from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ilmos.design import DEFAULT, load_sizes
from ilmos.layout import devices, measure, report, swgm_core
from ilmos.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
SCHEMATIC = ROOT / "build" / "xschem" / "swgm_core.spice"
FIRST_CUT_ROWS = (("M1", "M2", "M4", "M5", "M5", "M4", "M2", "M1"),
                  ("M5", "M4", "M2", "M1", "M1", "M2", "M4", "M5"))
PORTS = {"VDD", "VSS", "RFP", "RFN", "LOA", "LOB", "IFP", "IFN", "VBLEED", "XA", "XB"}
SMALL = ROOT / "tests" / "cases" / "swgm_core_small.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "swgm_core_bias.toml"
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


def unit_pitch(device_dir=DEVICES, name="pair_unit"):
    layout = db.Layout()
    layout.read(str(device_dir / f"{name}.gds"))
    return swgm_core.unit_pitch(layout, layout.top_cell())


def build_core(out, name, device_dir=DEVICES, sizes=DEFAULT):
    """Build the core from the cells in device_dir; returns its GDS and report."""
    gds, text = out / f"{name}.gds", out / f"{name}.md"
    assert swgm_core.main(["--sizes", str(sizes), "--devices", str(device_dir),
                           "--schematic", str(SCHEMATIC), "--out", str(gds),
                           "--report", str(text)]) == 0
    return gds, text


def synthetic_bleed(order=("M7", "M8", "M8", "M7"), pitch=9.0, fingers=(-2.5, 2.5)):
    # fingers 5 um apart in each unit, units `pitch` apart on one row at y = -4 um
    found = []
    for index, name in enumerate(order):
        drain = "IFP" if name == "M7" else "IFN"
        for offset in fingers:
            found.append(measure.Finger(name, "VBLEED", "VSS", drain,
                                        (index - (len(order) - 1) / 2) * pitch + offset, -4.0,
                                        5.0, 1.0))
    return found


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


@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    # The expected values below are worked for the first-cut cells (pair unit pitch
    # 4.8 um, strip pitch 0.51 um at L 0.13 um, bleed unit pitch 9 um), so they are
    # generated here whatever the sizing file holds.
    out = tmp_path_factory.mktemp("first_cut")
    devices.generate(out / "devices", load_sizes(FIRST_CUT))
    build_core(out, "core", out / "devices", FIRST_CUT)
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
    sizes = load_sizes()
    found = measure.fingers(built / "swgm_core.gds", SCHEMATIC)
    # a dummy at each end of every quad row and of the bleed row
    expected = {name: sizes.pair.fingers for name in measure.QUAD}
    expected.update({"M3": sizes.tail.fingers, "M6": sizes.tail.fingers,
                     "dummy": 2 * len(swgm_core.ROWS) * sizes.dummy_fingers,
                     "M7": sizes.bleed.fingers, "M8": sizes.bleed.fingers,
                     "bleed_dummy": 2 * devices.BLEED_DUMMY_FINGERS})
    assert Counter(finger.device for finger in found) == expected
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


def test_pairs_placed_side_by_side_are_caught_on_the_built_gds(first_cut, tmp_path,
                                                               monkeypatch):
    # Pair A takes the left four units of each row and pair B the right four, so every pair
    # difference still cancels. M1 sits in units -3.5, -0.5, -2.5 and -1.5 pitches from the
    # centre, so with 8 fingers a unit its x moment is 8 (-8) 4.8 = -307.2 um on the
    # first-cut cells.
    monkeypatch.setattr(swgm_core, "ROWS", SIDE_BY_SIDE_ROWS)
    gds, text = build_core(tmp_path, "side", first_cut / "devices", FIRST_CUT)
    found = measure.fingers(gds, SCHEMATIC)
    assert_pair_differences_vanish(found)
    rows = measure.device_moments(found)
    for name, sign in (("M1", 1), ("M2", 1), ("M4", -1), ("M5", -1)):
        assert rows[name]["x"] == pytest.approx(sign * -307.2, abs=1e-6), name
        assert rows[name]["y"] == pytest.approx(0, abs=1e-6), name
    assert "| M4 | 32 | 307.2 | 0 | 9.6 | 0 |" in text.read_text()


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
    expected = 8 * (25 - 17) * unit_pitch() ** 2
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
    bleed = (f"| M8 | bleed_unit | {sizes.bleed_units} | {sizes.bleed.fingers} | "
             f"{sizes.bleed.w_finger_um:g} | {sizes.bleed.l_um:g} | {sizes.bleed.w_um:g} | "
             f"VBLEED | VSS, IFN |")
    dummy = (f"| bleed_dummy | bleed_dummy | 2 | {2 * devices.BLEED_DUMMY_FINGERS} | "
             f"{sizes.bleed.w_finger_um:g} | {sizes.bleed.l_um:g} | "
             f"{2 * devices.BLEED_DUMMY_FINGERS * sizes.bleed.w_finger_um:g} | VSS | VSS, VSS |")
    for line in (pair, tail, load, bleed, dummy):
        assert line in text


def test_a_changed_layout_changes_the_report(first_cut, tmp_path, monkeypatch):
    # The same first-cut cells in the first-cut row order, against the report of the
    # present order. M1 - M2 is 8 (25 - 17) 4.8^2 = 1474.56 um2 in xx.
    same = (first_cut / "core.md").read_text()
    assert "| M1 - M2 | 0 | 0 | 0 | 0 | 0 |" in same
    monkeypatch.setattr(swgm_core, "ROWS", FIRST_CUT_ROWS)
    _, text = build_core(tmp_path, "old", first_cut / "devices", FIRST_CUT)
    assert text.read_text() != same
    assert "| M1 - M2 | 0 | 0 | 1474.56 | 0 | 0 |" in text.read_text()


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


def test_strip_pitch_mismatch_is_refused(first_cut):
    # a first-cut pair unit, 8 fingers at L 0.13 um
    layout = db.Layout()
    layout.read(str(first_cut / "devices" / "pair_unit.gds"))
    cell = layout.top_cell()
    assert swgm_core.strip_offsets(layout, cell, 8) == pytest.approx(
        [(k - 4) * 0.51 for k in range(9)], abs=1e-9)
    with pytest.raises(ValueError, match="wiring expects 7 at one pitch"):
        swgm_core.strip_offsets(layout, cell, 6)


def strip_cell(shift):
    # three strips of 0.26 um x 4.86 um at 0.51 um pitch, the last one moved by `shift`
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strips")
    for x in (-0.51, 0.0, 0.51 + shift):
        cell.shapes(layout.layer(*swgm_core.METAL[1])).insert(
            db.DBox(x - 0.13, -2.43, x + 0.13, 2.43))
    return layout, cell


@pytest.mark.parametrize("shift", [0.001, -0.001, 0.002])
def test_strip_within_the_tolerance_passes(shift):
    layout, cell = strip_cell(shift)
    assert len(swgm_core.strip_offsets(layout, cell, 2)) == 3


@pytest.mark.parametrize("shift", [0.003, -0.003])
def test_strip_past_the_tolerance_is_refused(shift):
    layout, cell = strip_cell(shift)
    with pytest.raises(ValueError, match="wiring expects 3 at one pitch"):
        swgm_core.strip_offsets(layout, cell, 2)


def test_cell_without_strips_is_refused():
    layout = db.Layout()
    cell = layout.create_cell("empty")
    with pytest.raises(ValueError, match="wiring expects 3"):
        swgm_core.strip_offsets(layout, cell, 2)


def bar_cell(inner, half):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bars")
    for sign in (1, -1):
        low, high = sorted((sign * inner, sign * (inner + swgm_core.BAR_WIDTH)))
        cell.shapes(layout.layer(*swgm_core.METAL[2])).insert(db.DBox(-half, low, half, high))
    return layout, cell


def test_gate_bars_of_the_generated_cells_pass():
    sizes = load_sizes()
    for name, fingers in (("pair_unit", sizes.unit_fingers), ("tail", sizes.tail.fingers),
                          ("bleed_unit", sizes.bleed_unit_fingers)):
        layout = db.Layout()
        layout.read(str(DEVICES / f"{name}.gds"))
        cell = layout.top_cell()
        strips = swgm_core.strip_offsets(layout, cell, fingers)
        swgm_core.check_gate_bars(layout, cell, strips[-1])


@pytest.mark.parametrize("inner, half", [(2.621, 2.0), (2.619, 2.0), (2.62, 1.999)])
def test_gate_bar_short_of_the_expected_one_is_refused(inner, half):
    layout, cell = bar_cell(inner, half)
    with pytest.raises(ValueError, match="no Metal2 gate bar"):
        swgm_core.check_gate_bars(layout, cell, 2.0)


def test_gate_bar_as_expected_passes():
    layout, cell = bar_cell(2.62, 2.0)
    swgm_core.check_gate_bars(layout, cell, 2.0)


def test_load_cell_has_no_gate_bars():
    layout = db.Layout()
    layout.read(str(DEVICES / "load.gds"))
    with pytest.raises(ValueError, match="no Metal2 gate bar"):
        swgm_core.check_gate_bars(layout, layout.top_cell(), 0.5)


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


# BLEED

def test_built_bleed_pair_shares_one_centroid(built):
    sizes = load_sizes()
    found = measure.fingers(built / "swgm_core.gds", SCHEMATIC)
    rows = measure.device_moments(found, measure.BLEED, "bleed")
    assert list(rows) == ["M7", "M8"]
    for name, row in rows.items():
        assert row["fingers"] == sizes.bleed.fingers, name
        for key in ("x", "y", "dx", "dy"):
            assert row[key] == pytest.approx(0, abs=1e-6), (name, key)
    # M7 units at +-1.5 unit pitches and M8 at +-0.5, so the finger offsets inside a unit
    # cancel and M7 - M8 is 2 n (1.5^2 - 0.5^2) p^2 = 4 n p^2 in xx, for n fingers a unit
    assert swgm_core.BLEED_ROW == ("M7", "M8", "M8", "M7")
    expected = 4 * sizes.bleed_unit_fingers * unit_pitch(name="bleed_unit") ** 2
    difference = measure.bleed_moments(found)["M7 - M8"]
    assert difference["xx"] == pytest.approx(expected, abs=1e-6)
    assert (f"| M7 - M8 | 0 | 0 | {round(expected, 3):g} | 0 | 0 |"
            in (built / "report.md").read_text())


def test_first_cut_bleed_row_leaves_its_second_moment(first_cut):
    # units 8.58 + 0.42 um apart: 12 (13.5^2 - 4.5^2) um2 between M7 and M8
    found = measure.fingers(first_cut / "core.gds", SCHEMATIC)
    difference = measure.bleed_moments(found)["M7 - M8"]
    assert difference["xx"] == pytest.approx(1944, abs=1e-6)
    assert "| M7 - M8 | 0 | 0 | 1944 | 0 | 0 |" in (first_cut / "core.md").read_text()


def test_built_bleed_fingers_are_nmos_on_their_nets(built):
    bleed = load_sizes().bleed
    found = measure.fingers(built / "swgm_core.gds", SCHEMATIC)
    for name, drain in (("M7", "IFP"), ("M8", "IFN")):
        fingers = [finger for finger in found if finger.device == name]
        assert {(finger.gate, finger.source, finger.drain) for finger in fingers} == {
            ("VBLEED", "VSS", drain)}
        assert {(finger.w, finger.l) for finger in fingers} == {
            (bleed.w_finger_um, bleed.l_um)}


def test_synthetic_bleed_row_is_centred():
    rows = measure.device_moments(synthetic_bleed(), measure.BLEED, "bleed")
    assert [rows[name]["x"] for name in measure.BLEED] == pytest.approx([0, 0], abs=1e-9)
    # M7 units at +-13.5 um and M8 at +-4.5 um, two fingers each 2.5 um either side
    difference = measure.bleed_moments(synthetic_bleed())["M7 - M8"]
    assert difference["xx"] == pytest.approx(2 * 2 * (13.5 ** 2 - 4.5 ** 2), abs=1e-9)
    assert difference["x"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order, sign", [(("M7", "M7", "M8", "M8"), -1),
                                         (("M8", "M8", "M7", "M7"), 1)])
def test_bleed_units_side_by_side_leave_the_centroids_apart(order, sign):
    # each device sits 9 um off the centre, with four fingers
    rows = measure.device_moments(synthetic_bleed(order), measure.BLEED, "bleed")
    assert rows["M7"]["dx"] == pytest.approx(sign * 9.0, abs=1e-9)
    assert rows["M8"]["dx"] == pytest.approx(-sign * 9.0, abs=1e-9)
    assert measure.bleed_moments(synthetic_bleed(order))["M7 - M8"]["x"] == pytest.approx(
        sign * 72.0, abs=1e-9)


def test_a_missing_bleed_device_fails():
    with pytest.raises(measure.MeasureError, match="no finger of M8 in the layout"):
        measure.bleed_moments(synthetic_bleed(order=("M7", "M7")))
    with pytest.raises(measure.MeasureError, match="no bleed finger in the layout"):
        measure.bleed_moments(synthetic_quad())
    lines = report.difference_table(measure.bleed_moments, synthetic_quad())
    assert lines[-1].startswith("| not measured: no bleed finger in the layout |")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    # the small end of the optimiser's range, with Magic's cells of its own
    out = tmp_path_factory.mktemp("small")
    sizes = load_sizes(SMALL)
    devices.generate(out / "devices", sizes)
    assert swgm_core.main(["--sizes", str(SMALL), "--devices", str(out / "devices"),
                           "--schematic", str(SCHEMATIC), "--out", str(out / "swgm_core.gds"),
                           "--report", str(out / "report.md")]) == 0
    return out, sizes


def test_small_sizing_has_the_bleed_pair_on_one_centroid(small):
    out, sizes = small
    found = measure.fingers(out / "swgm_core.gds", SCHEMATIC)
    counts = Counter(finger.device for finger in found)
    assert counts["M7"] == counts["M8"] == sizes.bleed.fingers == 4
    rows = measure.device_moments(found, measure.BLEED, "bleed")
    for name, row in rows.items():
        for key in ("x", "y", "dx", "dy"):
            assert row[key] == pytest.approx(0, abs=1e-6), (name, key)
    assert {finger.l for finger in found if finger.device in measure.BLEED} == {0.5}


def test_small_sizing_keeps_the_quad_and_the_rings(small):
    out, sizes = small
    found = measure.fingers(out / "swgm_core.gds", SCHEMATIC)
    counts = Counter(finger.device for finger in found)
    assert [counts[name] for name in measure.QUAD] == [sizes.pair.fingers] * 4
    assert counts["M3"] == counts["M6"] == sizes.tail.fingers
    assert off_centre(found) == []
    assert_pair_differences_vanish(found)
    ok, lines = guard_ring.check(out / "swgm_core.gds")
    assert ok, lines
