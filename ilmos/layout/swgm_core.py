"""Placement and wiring of the mixer core, from the Magic device cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ilmos import diffusion
from ilmos.design import DEFAULT, load_sizes
from ilmos.layers import ACTIV, CONT, LABEL, METAL, NWELL, PSD, VIA
from ilmos.layout import measure, report

# KIT RULES
CONT_SIZE, CONT_SPACE = 0.16, 0.20
VIA_SIZE, VIA_SPACE = 0.19, 0.22
VIA_ENCLOSURE = 0.06
PAD_MARGIN = 0.025                   # Metal2 pad past each side of a strip, for via enclosure
CONT_END_CLEAR = 0.15                # first and last Cont of a tie strip from its ends
RING_CORNER_CLEAR = 0.1              # side contacts of a ring from its corner strips
LABEL_INSET = 0.3                    # pin label inside the end of its stub
STRIP_TOLERANCE = 0.002              # generator strip position against the expected one

# GENERATED CELLS
STRIP_PITCH = 0.51
STRIP_HALF = 0.13                    # half width of the generator's Metal1 strip
BAR_INNER = 2.62                     # inner edge of the generator's gate bar

# QUAD (um)
UNIT_PITCH = 4.8
DUMMY_GAP = 0.42                     # Activ to Activ, as between units
ROW_Y = (0.0, -8.0)
# The tail straps swap between the rows, so that each couples equally to IFP and IFN and
# its LO-rate swing cancels in the differential output. The IF straps keep their order,
# so that each IF net has one outer and one inner strap and the same load to VSS.
STRAP_Y = ({"IFP": 1.8, "XA": 0.6, "XB": -0.6, "IFN": -1.8},
           {"IFP": 1.8, "XB": 0.6, "XA": -0.6, "IFN": -1.8})
STRAP_HALF = 0.4
STRAP_OVERHANG = 0.3                 # Metal3 past the outer strip, for the via2 endcap
BUS = (3.2, 3.7)                     # gate bus, above the row for RFP, mirrored for RFN

# TAILS AND COLUMNS (um)
TAIL_X = -35.0
TAIL_Y = {"A": 1.6, "B": -7.6}
TAIL_VDD = (0.6, 1.8)                # VDD strap of a tail, on its side away from the spine
STUB_END = {"LOA": 8.0, "LOB": -14.5}
STUB_HALF = 0.665                    # covers the gate-contact pads of three strips
COLUMN_X = {"XA": -29.5, "XB": -28.0, "RFP": -26.5, "RFN": -25.0, "IFP": 25.0, "IFN": 26.5}
COLUMN_HALF = 0.5

# WELL TIES AND RINGS (um)
TAP_WIDTH = 0.5
RING_GAP = 1.0                       # quad Activ to the inner edge of its N-well ring
SPINE_Y = -4.0                       # N-well tie between the quad rows, and its VDD spine
TAIL_TIE_GAP = 1.0                   # tail Activ to its N-well tie strip
VDD_BAR_HALF = 0.5
NWELL_MARGIN = 0.4
PTAP_GAP = 0.6
PSD_MARGIN = 0.2

# LOADS (um)
LOAD_X = {"IFP": 30.0, "IFN": 33.0}
LOAD_LINK_Y = {"IFP": (-3.2, -2.6), "IFN": (-4.6, -4.0)}
LOAD_STRAP_HALF = 0.5

# Row order of M1, M2, M4 and M5. Each pair (M1 and M2, M4 and M5) has equal first and
# second moments of position, so a linear or quadratic gradient leaves no pair offset,
# and all four share one centroid.
ROWS = (("M1", "M2", "M4", "M5", "M5", "M4", "M2", "M1"),
        ("M2", "M1", "M5", "M4", "M4", "M5", "M1", "M2"))
NETS = {  # gate, source, drain
    "M1": ("RFP", "XA", "IFP"),
    "M2": ("RFN", "XA", "IFN"),
    "M4": ("RFN", "XB", "IFP"),
    "M5": ("RFP", "XB", "IFN"),
}


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def metal(self, level, left, bottom, right, top):
        self.box(METAL[level], left, bottom, right, top)

    def via_array(self, level, left, bottom, right, top):
        """Fill the overlap box with vias between level and level + 1."""
        left, bottom = left + VIA_ENCLOSURE, bottom + VIA_ENCLOSURE
        right, top = right - VIA_ENCLOSURE, top - VIA_ENCLOSURE
        pitch = VIA_SIZE + VIA_SPACE
        columns = int((right - left - VIA_SIZE) / pitch + 1e-6) + 1
        rows = int((top - bottom - VIA_SIZE) / pitch + 1e-6) + 1
        if right - left < VIA_SIZE - 1e-6 or top - bottom < VIA_SIZE - 1e-6:
            raise ValueError(f"no room for via{level} in {left, bottom, right, top}")
        x0 = (left + right) / 2 - ((columns - 1) * pitch + VIA_SIZE) / 2
        y0 = (bottom + top) / 2 - ((rows - 1) * pitch + VIA_SIZE) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
                self.box(VIA[level], x, y, x + VIA_SIZE, y + VIA_SIZE)

    def via_stack(self, low, high, left, bottom, right, top):
        """Vias and pads from Metal low up to Metal high over one box."""
        for level in range(low, high):
            if level > low:
                self.metal(level, left, bottom, right, top)
            self.via_array(level, left, bottom, right, top)

    def strip_tap(self, x, bottom, top):
        """Metal1 strip up to the Metal3 strap over it, through a Metal2 pad."""
        self.via_stack(1, 3, x - STRIP_HALF - PAD_MARGIN, bottom, x + STRIP_HALF + PAD_MARGIN, top)

    def label(self, level, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[level])).insert(db.DText(text, x, y))

    def contact_row(self, left, bottom, right, top):
        """Cont along the centre line of a tie strip, clear of its ends."""
        pitch = CONT_SIZE + CONT_SPACE
        horizontal = right - left >= top - bottom
        start, end = (left, right) if horizontal else (bottom, top)
        middle = (bottom + top) / 2 if horizontal else (left + right) / 2
        count = int((end - start - 2 * CONT_END_CLEAR - CONT_SIZE) / pitch) + 1
        first = (start + end) / 2 - ((count - 1) * pitch + CONT_SIZE) / 2
        for k in range(count):
            a = round(first + k * pitch, 3)
            b = round(middle - CONT_SIZE / 2, 3)
            if horizontal:
                self.box(CONT, a, b, a + CONT_SIZE, b + CONT_SIZE)
            else:
                self.box(CONT, b, a, b + CONT_SIZE, a + CONT_SIZE)

    def tie_strip(self, left, bottom, right, top):
        """Activ, Metal1 and a row of contacts; the implant is the caller's."""
        self.box(ACTIV, left, bottom, right, top)
        self.metal(1, left, bottom, right, top)
        self.contact_row(left, bottom, right, top)

    def tap_ring(self, inner, width):
        """A closed tie ring of four strips; returns its outer edge."""
        left, bottom, right, top = inner
        outer = (left - width, bottom - width, right + width, top + width)
        for side in ((outer[0], outer[1], outer[2], bottom),
                     (outer[0], top, outer[2], outer[3])):
            self.tie_strip(*side)
        for side in ((outer[0], bottom, left, top), (right, bottom, outer[2], top)):
            self.box(ACTIV, *side)
            self.metal(1, *side)
            self.contact_row(side[0], side[1] + RING_CORNER_CLEAR, side[2],
                             side[3] - RING_CORNER_CLEAR)
        return outer


def grow(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def read_devices(layout, device_dir):
    cells = {}
    for name in ("pair_unit", "pair_dummy", "tail", "load"):
        path = Path(device_dir) / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"device cell {path} is missing (run make devices)")
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} holds no cell {name}")
        cells[name] = cell
    return cells


def layer_box(layout, cell, layer):
    """Bounding box of one layer of a cell, in um."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    if region.is_empty():
        raise ValueError(f"{cell.name} has nothing on layer {layer}")
    return region.bbox().to_dtype(layout.dbu)


def terminal_pads(layout, cell):
    """The resistor's two Metal2 terminal pads, bottom first."""
    pads = [polygon.bbox().to_dtype(layout.dbu) for polygon in
            db.Region(cell.begin_shapes_rec(layout.layer(*METAL[2]))).merged().each()]
    if len(pads) != 2:
        raise ValueError(f"{cell.name}: expected two Metal2 terminal pads, found {len(pads)}")
    return sorted(pads, key=lambda box: box.bottom)


def check_strips(layout, cell, fingers):
    """The wiring assumes the generator's strip pitch, so refuse a cell that differs."""
    strips = sorted(box.center().x for box in
                    (polygon.bbox().to_dtype(layout.dbu) for polygon in
                     db.Region(cell.begin_shapes_rec(layout.layer(*METAL[1]))).merged().each())
                    if box.height() > 2 * box.width())
    expected = strip_offsets(fingers)
    if len(strips) != len(expected) or any(abs(a - b) > STRIP_TOLERANCE
                                               for a, b in zip(strips, expected)):
        raise ValueError(f"{cell.name}: source and drain strips at {strips}, "
                         f"the wiring expects {expected}")


def strip_offsets(fingers):
    """Centres of the source/drain strips of a generated device, left to right."""
    return [(k - fingers / 2) * STRIP_PITCH for k in range(fingers + 1)]


def draw_quad(layout, cells, sizes):
    quad = layout.create_cell("swgm_core_quad")
    draw = Drawer(layout, quad)
    fingers = sizes.unit_fingers
    strips = strip_offsets(fingers)
    half_bar = strips[-1]
    units = len(ROWS[0])
    unit_activ = layer_box(layout, cells["pair_unit"], ACTIV)
    dummy_activ = layer_box(layout, cells["pair_dummy"], ACTIV)
    dummy_metal = layer_box(layout, cells["pair_dummy"], METAL[1])
    dummy_psd = layer_box(layout, cells["pair_dummy"], PSD)
    dummy_offset = unit_activ.right + DUMMY_GAP - dummy_activ.left
    placed = []

    for row, y, straps in zip(ROWS, ROW_Y, STRAP_Y):
        xs = [(k - (units - 1) / 2) * UNIT_PITCH for k in range(units)]
        for name, x in zip(row, xs):
            quad.insert(db.DCellInstArray(cells["pair_unit"].cell_index(), db.DTrans(x, y)))
            gate, source, drain = NETS[name]
            for index, offset in enumerate(strips):
                net = source if diffusion.pair_role(index) == "source" else drain
                centre = y + straps[net]
                draw.strip_tap(x + offset, centre - STRAP_HALF, centre + STRAP_HALF)
            # gate link from the generator's bar to the bus of its net
            if gate == "RFP":
                draw.metal(2, x - half_bar, y + BAR_INNER, x + half_bar, y + BUS[0])
            else:
                draw.metal(2, x - half_bar, y - BUS[0], x + half_bar, y - BAR_INNER)
            placed.append((name, x, y))

        left_dummy = xs[0] - dummy_offset
        right_dummy = xs[-1] + dummy_offset
        for x in (left_dummy, right_dummy):
            quad.insert(db.DCellInstArray(cells["pair_dummy"].cell_index(), db.DTrans(x, y)))
            # every terminal of the dummy on one Metal1 plate, run on to the N-well tie
            spine = SPINE_Y - TAP_WIDTH / 2 if y > SPINE_Y else SPINE_Y + TAP_WIDTH / 2
            draw.metal(1, x + dummy_metal.left, min(y + dummy_metal.bottom, spine),
                       x + dummy_metal.right, max(y + dummy_metal.top, spine))
            placed.append(("dummy", x, y))

        # one implant over the row, so that no pSD notch is left between units
        draw.box(PSD, left_dummy + dummy_psd.left, y + dummy_psd.bottom,
                 right_dummy + dummy_psd.right, y + dummy_psd.top)

        span = (xs[0] - half_bar - STRAP_OVERHANG, xs[-1] + half_bar + STRAP_OVERHANG)
        draw.metal(2, span[0], y + BUS[0], span[1], y + BUS[1])
        draw.metal(2, span[0], y - BUS[1], span[1], y - BUS[0])
        for net, centre in straps.items():
            draw.metal(3, span[0], y + centre - STRAP_HALF, span[1], y + centre + STRAP_HALF)
    return quad, placed


def build(device_dir, sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_devices(layout, device_dir)
    check_strips(layout, cells["pair_unit"], sizes.unit_fingers)
    check_strips(layout, cells["tail"], sizes.tail.fingers)
    quad, placed = draw_quad(layout, cells, sizes)

    top = layout.create_cell("swgm_core")
    draw = Drawer(layout, top)
    top.insert(db.DCellInstArray(quad.cell_index(), db.DTrans()))
    half_bar = strip_offsets(sizes.unit_fingers)[-1]
    quad_left = -((len(ROWS[0]) - 1) / 2 * UNIT_PITCH + half_bar)
    quad_right = -quad_left
    quad_activ = layer_box(layout, quad, ACTIV)
    quad_activ = (quad_activ.left, quad_activ.bottom, quad_activ.right, quad_activ.top)

    # TAILS
    tail_strips = strip_offsets(sizes.tail.fingers)
    tail_half = tail_strips[-1]
    tail_activ = layer_box(layout, cells["tail"], ACTIV)
    tail_tie = TAIL_X + tail_activ.left - TAIL_TIE_GAP - TAP_WIDTH / 2
    tail_net = {"A": "XA", "B": "XB"}
    tail_row = {"A": 0, "B": 1}
    vdd_straps = []
    for side, y in TAIL_Y.items():
        top.insert(db.DCellInstArray(cells["tail"].cell_index(), db.DTrans(TAIL_X, y)))
        placed.append(("M3" if side == "A" else "M6", TAIL_X, y))
        row = tail_row[side]
        strap = ROW_Y[row] + STRAP_Y[row][tail_net[side]]
        away = 1 if strap > SPINE_Y else -1
        vdd = tuple(sorted((y + away * TAIL_VDD[0], y + away * TAIL_VDD[1])))
        vdd_straps.append(vdd)
        for index, offset in enumerate(tail_strips):
            x = TAIL_X + offset
            if diffusion.tail_role(index) == "drain":
                draw.strip_tap(x, strap - STRAP_HALF, strap + STRAP_HALF)
            else:
                draw.strip_tap(x, vdd[0], vdd[1])
        # the tail strap runs on into the quad row that it feeds
        draw.metal(3, TAIL_X - tail_half - STRAP_OVERHANG, strap - STRAP_HALF, quad_left,
                   strap + STRAP_HALF)
        draw.metal(3, tail_tie - VDD_BAR_HALF, vdd[0], TAIL_X + tail_half + STRAP_OVERHANG,
                   vdd[1])

    # tail gates out as LO pins
    draw.metal(2, TAIL_X - STUB_HALF, TAIL_Y["A"] + BAR_INNER, TAIL_X + STUB_HALF, STUB_END["LOA"])
    draw.metal(2, TAIL_X - STUB_HALF, STUB_END["LOB"], TAIL_X + STUB_HALF, TAIL_Y["B"] - BAR_INNER)

    # VDD
    # The tails take VDD from their own bar, which also ties the well beside them. The
    # quad's well is tied between its rows, on a Metal1 spine from the same tie.
    tail_bottom = min(TAIL_Y.values()) + tail_activ.bottom
    tail_top = max(TAIL_Y.values()) + tail_activ.top
    strip = (tail_tie - TAP_WIDTH / 2, tail_bottom, tail_tie + TAP_WIDTH / 2, tail_top)
    draw.tie_strip(*strip)
    bar = (tail_tie - VDD_BAR_HALF, min(low for low, _ in vdd_straps),
           tail_tie + VDD_BAR_HALF, max(high for _, high in vdd_straps))
    draw.metal(3, *bar)
    for low, high in vdd_straps:
        draw.via_stack(1, 3, strip[0], low, strip[2], high)
    draw.tie_strip(quad_activ[0], SPINE_Y - TAP_WIDTH / 2, quad_activ[2], SPINE_Y + TAP_WIDTH / 2)
    draw.metal(1, strip[0], SPINE_Y - TAP_WIDTH / 2, quad_activ[2], SPINE_Y + TAP_WIDTH / 2)

    # QUAD STRAPS OUT TO THE COLUMNS
    for y, straps in zip(ROW_Y, STRAP_Y):
        for net in ("XA", "XB"):
            centre = y + straps[net]
            draw.metal(3, COLUMN_X[net] - COLUMN_HALF, centre - STRAP_HALF, quad_left,
                       centre + STRAP_HALF)
            draw.via_array(3, COLUMN_X[net] - COLUMN_HALF, centre - STRAP_HALF,
                           COLUMN_X[net] + COLUMN_HALF, centre + STRAP_HALF)
        for net in ("IFP", "IFN"):
            centre = y + straps[net]
            draw.metal(3, quad_right, centre - STRAP_HALF, COLUMN_X[net] + COLUMN_HALF,
                       centre + STRAP_HALF)
            draw.via_array(3, COLUMN_X[net] - COLUMN_HALF, centre - STRAP_HALF,
                           COLUMN_X[net] + COLUMN_HALF, centre + STRAP_HALF)
        for net, (low, high) in (("RFP", (y + BUS[0], y + BUS[1])),
                                 ("RFN", (y - BUS[1], y - BUS[0]))):
            column = COLUMN_X[net]
            draw.metal(2, column - COLUMN_HALF, low, quad_left, high)
            draw.metal(3, column - COLUMN_HALF, low, column + COLUMN_HALF, high)
            draw.via_array(2, column - COLUMN_HALF, low, column + COLUMN_HALF, high)
            draw.via_array(3, column - COLUMN_HALF, low, column + COLUMN_HALF, high)

    spans = {net: tuple(sorted((ROW_Y[0] + STRAP_Y[0][net], ROW_Y[1] + STRAP_Y[1][net])))
             for net in ("XA", "XB", "IFP", "IFN")}
    spans["RFP"] = (ROW_Y[1] + BUS[0], ROW_Y[0] + BUS[1])
    spans["RFN"] = (ROW_Y[1] - BUS[1], ROW_Y[0] - BUS[0])
    for net, (low, high) in spans.items():
        x = COLUMN_X[net]
        draw.metal(4, x - COLUMN_HALF, low - STRAP_HALF, x + COLUMN_HALF, high + STRAP_HALF)

    # RINGS
    # The N-well ring guards the quad alone and meets VDD only where the spine crosses it.
    ntap_outer = draw.tap_ring(grow(quad_activ, RING_GAP), TAP_WIDTH)
    well = grow((strip[0], min(ntap_outer[1], tail_bottom), ntap_outer[2],
                 max(ntap_outer[3], tail_top)), NWELL_MARGIN)
    draw.box(NWELL, *well)
    ptap_inner = grow(well, PTAP_GAP)
    ptap_outer = draw.tap_ring(ptap_inner, TAP_WIDTH)
    psd_in = grow(ptap_inner, -PSD_MARGIN)
    psd_out = grow(ptap_outer, PSD_MARGIN)
    ring = db.Region(db.DBox(*psd_out).to_itype(layout.dbu)) - db.Region(
        db.DBox(*psd_in).to_itype(layout.dbu))
    top.shapes(layout.layer(*PSD)).insert(ring)

    # LOADS
    bottom_pad, top_pad = terminal_pads(layout, cells["load"])
    for net, x in LOAD_X.items():
        low, high = LOAD_LINK_Y[net]
        y = (low + high) / 2 - top_pad.center().y
        top.insert(db.DCellInstArray(cells["load"].cell_index(), db.DTrans(x, y)))
        placed.append(("RL1" if net == "IFP" else "RL2", x, y))
        column = COLUMN_X[net]
        pad = top_pad.moved(x, y)
        draw.metal(3, column - COLUMN_HALF, low, pad.right, high)
        draw.via_array(3, column - COLUMN_HALF, low, column + COLUMN_HALF, high)
        draw.via_array(2, pad.left, pad.bottom, pad.right, pad.top)
        draw.metal(2, x - LOAD_STRAP_HALF, ptap_outer[1], x + LOAD_STRAP_HALF, y + bottom_pad.top)
    draw.metal(2, ptap_inner[2], ptap_outer[1], LOAD_X["IFN"] + LOAD_STRAP_HALF, ptap_inner[1])
    draw.via_array(1, ptap_inner[2], ptap_outer[1], ptap_outer[2], ptap_inner[1])

    # PORT LABELS
    for net in ("XA", "XB", "RFP", "RFN", "IFP", "IFN"):
        draw.label(4, net, COLUMN_X[net], spans[net][0])
    draw.label(2, "LOA", TAIL_X, STUB_END["LOA"] - LABEL_INSET)
    draw.label(2, "LOB", TAIL_X, STUB_END["LOB"] + LABEL_INSET)
    draw.label(3, "VDD", tail_tie, (bar[1] + bar[3]) / 2)
    draw.label(1, "VSS", ptap_inner[0] - TAP_WIDTH / 2, (ROW_Y[0] + ROW_Y[1]) / 2)
    return layout, top, placed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(DEFAULT))
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--schematic", default="build/xschem/swgm_core.spice",
                        help="netlist whose device names the report uses")
    parser.add_argument("--out", default="build/gds/swgm_core.gds")
    parser.add_argument("--report", default="build/layout/swgm_core_layout.md")
    args = parser.parse_args(argv)
    try:
        sizes = load_sizes(args.sizes)
        layout, top, placed = build(args.devices, sizes)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        layout.write(args.out)
        # the report reads the written GDS back, so that it shows what was built
        found = measure.fingers(args.out, args.schematic)
        text = report.render(layout, top, placed, found)
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    box = top.dbbox()
    print(f"{args.out}: {box.width():.2f} x {box.height():.2f} um, {len(placed)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
