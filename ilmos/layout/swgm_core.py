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
STRIP_HALF = 0.13                    # half width of the generator's Metal1 strip
BAR_INNER = 2.62                     # inner edge of the generator's gate bar, for 5 um fingers
BAR_WIDTH = 0.2                      # of the gate bar that every MOS cell must have
CELLS = ("pair_unit", "pair_dummy", "tail", "load", "bleed_unit", "bleed_dummy")

# QUAD (um)
UNIT_GAP = 0.42                      # Activ to Activ, between units and to the dummies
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
# The tails stay at TAIL_X, and the columns, the quad and the IF side are placed to their
# right from the sizes of the generated cells.
TAIL_X = -35.0
TAIL_Y = {"A": 1.6, "B": -7.6}
TAIL_VDD = (0.6, 1.8)                # VDD strap of a tail, on its side away from the spine
STUB_END = {"LOA": 8.0, "LOB": -14.5}
STUB_HALF = 0.665                    # LO stub, on the filled gate bar
LEFT_COLUMNS = ("XA", "XB", "RFP", "RFN")   # from the tails towards the quad
IF_COLUMNS = ("IFP", "IFN")
COLUMN_PITCH = 1.5
COLUMN_HALF = 0.5
COLUMN_GAP = 0.77                    # tail Activ or ring to the nearest column
RING_COLUMN_GAP = 2.27               # last RF column to the N-well ring

# WELL TIES AND RINGS (um)
TAP_WIDTH = 0.5
RING_GAP = 1.0                       # quad Activ to the inner edge of its N-well ring
SPINE_Y = -4.0                       # N-well tie between the quad rows, and its VDD spine
TAIL_TIE_GAP = 1.0                   # tail Activ to its N-well tie strip
VDD_BAR_HALF = 0.5
NWELL_MARGIN = 0.4
PTAP_GAP = 0.6
PSD_MARGIN = 0.2

# LOADS AND BLEED (um)
LOAD_PITCH = 3.0
LOAD_GAP = 1.0                       # loads and bleed row to the bleed ring and to each other
LOAD_STRAP_HALF = 0.5
BLEED_Y = SPINE_Y                    # bleed row centre, level with the middle of the quad
# The IF straps of the bleed row run on as the links to the loads and the IF columns,
# where they must pass between the quad's own IF straps.
BLEED_STRAP_Y = {"IFP": 1.1, "VSS": 0.0, "IFN": -1.1}
VBLEED_STUB = 1.0                    # gate bus past the bleed ring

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
    "M7": ("VBLEED", "VSS", "IFP"),
    "M8": ("VBLEED", "VSS", "IFN"),
}
# M7 and M8 share one centroid in this order
BLEED_ROW = ("M7", "M8", "M8", "M7")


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

    def implant_ring(self, inner, outer):
        """pSD over a substrate tie ring, PSD_MARGIN past both of its edges."""
        region = (db.Region(db.DBox(*grow(outer, PSD_MARGIN)).to_itype(self.layout.dbu))
                  - db.Region(db.DBox(*grow(inner, -PSD_MARGIN)).to_itype(self.layout.dbu)))
        self.cell.shapes(self.layout.layer(*PSD)).insert(region)

    def tap_strips(self, x, y, strips, role, nets, straps):
        """Tap every source and drain strip of a unit under the strap of its own net."""
        for index, offset in enumerate(strips):
            centre = y + straps[nets[role(index)]]
            self.strip_tap(x + offset, centre - STRAP_HALF, centre + STRAP_HALF)


def grow(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def read_devices(layout, device_dir):
    cells = {}
    for name in CELLS:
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


def strip_offsets(layout, cell, fingers):
    """Centres of the source and drain strips of a generated device, left to right.

    The wiring taps every strip, so a cell whose strips are not fingers + 1 at one pitch
    about its centre is refused.
    """
    strips = sorted(box.center().x for box in
                    (polygon.bbox().to_dtype(layout.dbu) for polygon in
                     db.Region(cell.begin_shapes_rec(layout.layer(*METAL[1]))).merged().each())
                    if box.height() > 2 * box.width())
    if fingers > 0 and len(strips) == fingers + 1:
        pitch = round((strips[-1] - strips[0]) / fingers, 3)
        expected = [round((k - fingers / 2) * pitch, 3) for k in range(fingers + 1)]
        if all(abs(a - b) <= STRIP_TOLERANCE for a, b in zip(strips, expected)):
            return expected
    raise ValueError(f"{cell.name}: source and drain strips at {strips}, the wiring expects "
                     f"{fingers + 1} at one pitch about the centre")


def check_gate_bars(layout, cell, half_bar):
    """The gate links and stubs assume a Metal2 bar at BAR_INNER above and below the fingers."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL[2]))).merged()
    for low, high in ((BAR_INNER, BAR_INNER + BAR_WIDTH), (-BAR_INNER - BAR_WIDTH, -BAR_INNER)):
        bar = db.Region(db.DBox(-half_bar, low, half_bar, high).to_itype(layout.dbu))
        if not (bar - metal).is_empty():
            raise ValueError(f"{cell.name}: no Metal2 gate bar from {low:g} to {high:g} um "
                             f"across {-half_bar:g} to {half_bar:g} um")


def unit_pitch(layout, cell):
    """Centre to centre distance of two units in a row."""
    return round(layer_box(layout, cell, ACTIV).width() + UNIT_GAP, 3)


def dummy_offset(layout, unit, dummy):
    """Centre of an end unit to the centre of the dummy beside it."""
    return round(layer_box(layout, unit, ACTIV).right + UNIT_GAP
                 - layer_box(layout, dummy, ACTIV).left, 3)


def draw_quad(layout, cells, strips):
    """The quad in its own cell, centred on x = 0.

    Returns the cell, its devices and the left and right ends of its straps.
    """
    quad = layout.create_cell("swgm_core_quad")
    draw = Drawer(layout, quad)
    half_bar = strips[-1]
    units = len(ROWS[0])
    pitch = unit_pitch(layout, cells["pair_unit"])
    offset = dummy_offset(layout, cells["pair_unit"], cells["pair_dummy"])
    dummy_metal = layer_box(layout, cells["pair_dummy"], METAL[1])
    dummy_psd = layer_box(layout, cells["pair_dummy"], PSD)
    xs = [round((k - (units - 1) / 2) * pitch, 3) for k in range(units)]
    placed = []

    for row, y, straps in zip(ROWS, ROW_Y, STRAP_Y):
        for name, x in zip(row, xs):
            quad.insert(db.DCellInstArray(cells["pair_unit"].cell_index(), db.DTrans(x, y)))
            gate, source, drain = NETS[name]
            draw.tap_strips(x, y, strips, diffusion.pair_role,
                            {"source": source, "drain": drain}, straps)
            # gate link from the generator's bar to the bus of its net
            if gate == "RFP":
                draw.metal(2, x - half_bar, y + BAR_INNER, x + half_bar, y + BUS[0])
            else:
                draw.metal(2, x - half_bar, y - BUS[0], x + half_bar, y - BAR_INNER)
            placed.append((name, x, y))

        left_dummy = xs[0] - offset
        right_dummy = xs[-1] + offset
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
    return quad, placed, (xs[0] - half_bar, xs[-1] + half_bar)


def draw_bleed(layout, cells, strips):
    """The bleed row in its own cell, centred on (0, 0).

    Returns the cell, its devices, the ends of its IF straps and the right end of its VSS
    strap.
    """
    bleed = layout.create_cell("swgm_core_bleed")
    draw = Drawer(layout, bleed)
    half_bar = strips[-1]
    pitch = unit_pitch(layout, cells["bleed_unit"])
    offset = dummy_offset(layout, cells["bleed_unit"], cells["bleed_dummy"])
    dummy_metal = layer_box(layout, cells["bleed_dummy"], METAL[1])
    xs = [round((k - (len(BLEED_ROW) - 1) / 2) * pitch, 3) for k in range(len(BLEED_ROW))]
    placed = []

    for name, x in zip(BLEED_ROW, xs):
        bleed.insert(db.DCellInstArray(cells["bleed_unit"].cell_index(), db.DTrans(x, 0)))
        _, source, drain = NETS[name]
        draw.tap_strips(x, 0, strips, diffusion.bleed_role, {"source": source, "drain": drain},
                        BLEED_STRAP_Y)
        draw.metal(2, x - half_bar, BAR_INNER, x + half_bar, BUS[0])
        placed.append((name, x, 0.0))

    # DUMMIES
    # Every terminal of a dummy is on one Metal1 plate, tapped to the VSS strap.
    vss = BLEED_STRAP_Y["VSS"]
    ends = (xs[0] - offset, xs[-1] + offset)
    for x in ends:
        bleed.insert(db.DCellInstArray(cells["bleed_dummy"].cell_index(), db.DTrans(x, 0)))
        draw.metal(1, x + dummy_metal.left, dummy_metal.bottom, x + dummy_metal.right,
                   dummy_metal.top)
        draw.via_stack(1, 3, x + dummy_metal.left, vss - STRAP_HALF, x + dummy_metal.right,
                       vss + STRAP_HALF)
        placed.append(("bleed_dummy", x, 0.0))

    # STRAPS AND GATE BUS
    span = (xs[0] - half_bar - STRAP_OVERHANG, xs[-1] + half_bar + STRAP_OVERHANG)
    draw.metal(2, span[0], BUS[0], span[1], BUS[1])
    for net in ("IFP", "IFN"):
        centre = BLEED_STRAP_Y[net]
        draw.metal(3, span[0], centre - STRAP_HALF, span[1], centre + STRAP_HALF)
    vss_right = ends[1] + dummy_metal.right
    draw.metal(3, ends[0] + dummy_metal.left, vss - STRAP_HALF, vss_right, vss + STRAP_HALF)
    return bleed, placed, span, vss_right


def build(device_dir, sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_devices(layout, device_dir)
    unit_strips = strip_offsets(layout, cells["pair_unit"], sizes.unit_fingers)
    tail_strips = strip_offsets(layout, cells["tail"], sizes.tail.fingers)
    bleed_strips = strip_offsets(layout, cells["bleed_unit"], sizes.bleed_unit_fingers)
    for name, strips in (("pair_unit", unit_strips), ("tail", tail_strips),
                         ("bleed_unit", bleed_strips)):
        check_gate_bars(layout, cells[name], strips[-1])
    quad, quad_placed, quad_ends = draw_quad(layout, cells, unit_strips)

    # COLUMNS AND QUAD PLACEMENT
    tail_activ = layer_box(layout, cells["tail"], ACTIV)
    column_x = {}
    for index, net in enumerate(LEFT_COLUMNS):
        column_x[net] = round(TAIL_X + tail_activ.right + COLUMN_GAP + COLUMN_HALF
                              + index * COLUMN_PITCH, 3)
    local_activ = layer_box(layout, quad, ACTIV)
    quad_x = round(column_x[LEFT_COLUMNS[-1]] + COLUMN_HALF + RING_COLUMN_GAP + TAP_WIDTH
                   + RING_GAP - local_activ.left, 3)

    top = layout.create_cell("swgm_core")
    draw = Drawer(layout, top)
    top.insert(db.DCellInstArray(quad.cell_index(), db.DTrans(quad_x, 0)))
    placed = [(name, x + quad_x, y) for name, x, y in quad_placed]
    quad_left, quad_right = quad_x + quad_ends[0], quad_x + quad_ends[1]
    quad_activ = local_activ.moved(quad_x, 0)
    quad_activ = (quad_activ.left, quad_activ.bottom, quad_activ.right, quad_activ.top)

    # TAILS
    tail_half = tail_strips[-1]
    bar_top = layer_box(layout, cells["tail"], METAL[2]).top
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
        # The LO stub lands on the gate bar, so the bar is filled flat over its width to
        # avoid Metal2 notches beside the via pads at any finger pitch.
        if side == "A":
            draw.metal(2, TAIL_X - tail_half, y + BAR_INNER, TAIL_X + tail_half, y + bar_top)
        else:
            draw.metal(2, TAIL_X - tail_half, y - bar_top, TAIL_X + tail_half, y - BAR_INNER)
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

    # RINGS
    # The N-well ring guards the quad alone and meets VDD only where the spine crosses it.
    ntap_outer = draw.tap_ring(grow(quad_activ, RING_GAP), TAP_WIDTH)
    well = grow((strip[0], min(ntap_outer[1], tail_bottom), ntap_outer[2],
                 max(ntap_outer[3], tail_top)), NWELL_MARGIN)
    draw.box(NWELL, *well)
    ptap_inner = grow(well, PTAP_GAP)
    ptap_outer = draw.tap_ring(ptap_inner, TAP_WIDTH)
    draw.implant_ring(ptap_inner, ptap_outer)
    for index, net in enumerate(IF_COLUMNS):
        column_x[net] = round(ptap_outer[2] + COLUMN_GAP + COLUMN_HALF + index * COLUMN_PITCH, 3)

    # QUAD STRAPS OUT TO THE COLUMNS
    for y, straps in zip(ROW_Y, STRAP_Y):
        for net in ("XA", "XB"):
            centre = y + straps[net]
            draw.metal(3, column_x[net] - COLUMN_HALF, centre - STRAP_HALF, quad_left,
                       centre + STRAP_HALF)
            draw.via_array(3, column_x[net] - COLUMN_HALF, centre - STRAP_HALF,
                           column_x[net] + COLUMN_HALF, centre + STRAP_HALF)
        for net in IF_COLUMNS:
            centre = y + straps[net]
            draw.metal(3, quad_right, centre - STRAP_HALF, column_x[net] + COLUMN_HALF,
                       centre + STRAP_HALF)
            draw.via_array(3, column_x[net] - COLUMN_HALF, centre - STRAP_HALF,
                           column_x[net] + COLUMN_HALF, centre + STRAP_HALF)
        for net, (low, high) in (("RFP", (y + BUS[0], y + BUS[1])),
                                 ("RFN", (y - BUS[1], y - BUS[0]))):
            column = column_x[net]
            draw.metal(2, column - COLUMN_HALF, low, quad_left, high)
            draw.metal(3, column - COLUMN_HALF, low, column + COLUMN_HALF, high)
            draw.via_array(2, column - COLUMN_HALF, low, column + COLUMN_HALF, high)
            draw.via_array(3, column - COLUMN_HALF, low, column + COLUMN_HALF, high)

    spans = {net: tuple(sorted((ROW_Y[0] + STRAP_Y[0][net], ROW_Y[1] + STRAP_Y[1][net])))
             for net in ("XA", "XB", "IFP", "IFN")}
    spans["RFP"] = (ROW_Y[1] + BUS[0], ROW_Y[0] + BUS[1])
    spans["RFN"] = (ROW_Y[1] - BUS[1], ROW_Y[0] - BUS[0])
    for net in IF_COLUMNS:
        link = BLEED_Y + BLEED_STRAP_Y[net]
        spans[net] = (min(spans[net][0], link), max(spans[net][1], link))
    for net, (low, high) in spans.items():
        x = column_x[net]
        draw.metal(4, x - COLUMN_HALF, low - STRAP_HALF, x + COLUMN_HALF, high + STRAP_HALF)

    # LOADS AND BLEED
    # The loads and the bleed row share a substrate tie ring beside the IF columns. The
    # bleed's IF straps run on to the columns, so the loads hang from them.
    load_box = cells["load"].dbbox()
    bottom_pad, top_pad = terminal_pads(layout, cells["load"])
    bleed_inner_left = column_x[IF_COLUMNS[-1]] + COLUMN_HALF + COLUMN_GAP + TAP_WIDTH
    loads = {}
    for index, (name, net) in enumerate((("RL1", "IFP"), ("RL2", "IFN"))):
        x = round(bleed_inner_left + LOAD_GAP - load_box.left + index * LOAD_PITCH, 3)
        y = round(BLEED_Y + BLEED_STRAP_Y[net] - top_pad.center().y, 3)
        top.insert(db.DCellInstArray(cells["load"].cell_index(), db.DTrans(x, y)))
        placed.append((name, x, y))
        loads[net] = (x, y)

    bleed, bleed_placed, bleed_span, vss_right = draw_bleed(layout, cells, bleed_strips)
    bleed_activ = layer_box(layout, bleed, ACTIV)
    bleed_x = round(max(x for x, _ in loads.values()) + load_box.right + LOAD_GAP
                    - bleed_activ.left, 3)
    top.insert(db.DCellInstArray(bleed.cell_index(), db.DTrans(bleed_x, BLEED_Y)))
    placed += [(name, x + bleed_x, y + BLEED_Y) for name, x, y in bleed_placed]

    # The ring spans at least the height of the quad's substrate ring, so that their
    # bottom sides meet one Metal2 bar.
    bleed_inner = (
        bleed_inner_left,
        min(BLEED_Y + bleed_activ.bottom - RING_GAP, ptap_outer[1] + TAP_WIDTH,
            *(y + load_box.bottom - LOAD_GAP for _, y in loads.values())),
        bleed_x + bleed_activ.right + RING_GAP,
        max(BLEED_Y + bleed_activ.top + RING_GAP, ptap_outer[3] - TAP_WIDTH,
            *(y + load_box.top + LOAD_GAP for _, y in loads.values())),
    )
    bleed_outer = draw.tap_ring(bleed_inner, TAP_WIDTH)
    draw.implant_ring(bleed_inner, bleed_outer)

    # IF links from the columns over the load pads into the bleed straps
    for net in IF_COLUMNS:
        centre = BLEED_Y + BLEED_STRAP_Y[net]
        column = column_x[net]
        draw.metal(3, column - COLUMN_HALF, centre - STRAP_HALF, bleed_x + bleed_span[0],
                   centre + STRAP_HALF)
        draw.via_array(3, column - COLUMN_HALF, centre - STRAP_HALF, column + COLUMN_HALF,
                       centre + STRAP_HALF)
        x, y = loads[net]
        pad = top_pad.moved(x, y)
        draw.via_array(2, pad.left, pad.bottom, pad.right, pad.top)

    # VSS
    # Each load drops to the bottom of the bleed ring, the bleed's VSS strap lands on its
    # right side, and a Metal2 bar joins the two substrate rings.
    for x, y in loads.values():
        draw.metal(2, x - LOAD_STRAP_HALF, bleed_outer[1], x + LOAD_STRAP_HALF,
                   y + bottom_pad.top)
        draw.via_array(1, x - LOAD_STRAP_HALF, bleed_outer[1], x + LOAD_STRAP_HALF,
                       bleed_inner[1])
    vss = BLEED_Y + BLEED_STRAP_Y["VSS"]
    draw.metal(3, bleed_x + vss_right, vss - STRAP_HALF, bleed_outer[2], vss + STRAP_HALF)
    draw.via_stack(1, 3, bleed_inner[2], vss - STRAP_HALF, bleed_outer[2], vss + STRAP_HALF)
    draw.metal(2, ptap_inner[2], ptap_outer[1], bleed_inner[0], ptap_inner[1])
    draw.via_array(1, ptap_inner[2], ptap_outer[1], ptap_outer[2], ptap_inner[1])
    draw.via_array(1, bleed_outer[0], ptap_outer[1], bleed_inner[0], ptap_inner[1])

    # gate bus out as the VBLEED pin
    stub_end = bleed_outer[2] + VBLEED_STUB
    draw.metal(2, bleed_x + bleed_span[1], BLEED_Y + BUS[0], stub_end, BLEED_Y + BUS[1])

    # PORT LABELS
    for net in ("XA", "XB", "RFP", "RFN", "IFP", "IFN"):
        draw.label(4, net, column_x[net], spans[net][0])
    draw.label(2, "LOA", TAIL_X, STUB_END["LOA"] - LABEL_INSET)
    draw.label(2, "LOB", TAIL_X, STUB_END["LOB"] + LABEL_INSET)
    draw.label(2, "VBLEED", stub_end - LABEL_INSET, BLEED_Y + (BUS[0] + BUS[1]) / 2)
    draw.label(3, "VDD", tail_tie, (bar[1] + bar[3]) / 2)
    draw.label(1, "VSS", ptap_inner[0] - TAP_WIDTH / 2, (ROW_Y[0] + ROW_Y[1]) / 2)
    return layout, top, placed


def shown(path):
    """A path as the report names it: relative to the folder that make runs in, or the
    package's own sizing file by its name in the repository."""
    path = Path(path).resolve()
    if path.is_relative_to(Path.cwd()):
        return str(path.relative_to(Path.cwd()))
    if path == Path(DEFAULT).resolve():
        return "design/swgm_core.toml"
    return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Placement and wiring of the mixer core, from the Magic device cells.")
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
        text = report.render(layout, top, placed, found, shown(args.sizes), shown(args.devices))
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
