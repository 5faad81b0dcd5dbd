import sys
from pathlib import Path

import klayout.db as db

from ilmos.layers import ACTIV, CONT, GATPOLY, METAL, NWELL, PSD

METAL1 = METAL[1]

QUAD_ACTIV = (0.0, 0.0, 4.0, 2.0)
NWELL_INNER = (-1.5, -1.5, 5.5, 3.5)
SUBSTRATE_INNER = (-3.5, -3.5, 7.5, 5.5)
WIDE_INNER = (-4.5, -1.5, 8.5, 3.5)  # room for a 12.2 um run without Cont on the bottom side
WIDE_SUBSTRATE_INNER = (-4.5, -3.5, 8.5, 5.5)
RING_WIDTH = 0.5
CONT_SIZE = 0.16
CONT_PITCH = 0.5
SECOND_QUAD = (20.0, 0.0)


# DRAWING HELPERS
def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def frame(cell, layer, inner, width, gap=0.0, gap_side="right"):
    """Draws a rectangular loop outside `inner`, cut by a gap at the middle of one side."""
    left, bottom, right, top = inner
    outer = (left - width, bottom - width, right + width, top + width)
    box(cell, layer, outer[0], outer[1], outer[2], bottom)
    box(cell, layer, outer[0], top, outer[2], outer[3])
    middle = (bottom + top) / 2
    for side, (x1, x2) in (("left", (outer[0], left)), ("right", (right, outer[2]))):
        if gap and side == gap_side:
            box(cell, layer, x1, bottom, x2, middle - gap / 2)
            box(cell, layer, x1, middle + gap / 2, x2, top)
        else:
            box(cell, layer, x1, bottom, x2, top)


def contact_cell(layout):
    cell = layout.cell("ring_cont")
    if cell is None:
        cell = layout.create_cell("ring_cont")
        half = CONT_SIZE / 2
        box(cell, CONT, -half, -half, half, half)
    return cell


def contact_array(cell, x, y, dx, dy, count):
    layout = cell.layout()
    contact = contact_cell(layout).cell_index()
    origin = db.DVector(x, y).to_itype(layout.dbu)
    step = db.DVector(dx * CONT_PITCH, dy * CONT_PITCH).to_itype(layout.dbu)
    cell.insert(db.CellInstArray(contact, db.Trans(origin), step, db.Vector(), count, 1))


def contact_rows(cell, inner, width, run=0.0):
    """Places Cont arrays along the centre line of a loop drawn by frame().

    A run leaves that length of bare Activ between Cont edges in the middle of the bottom side.
    """
    left, bottom, right, top = inner
    middle = width / 2
    rows = [
        ((left - middle, bottom - middle), (1, 0), right - left + width),
        ((left - middle, top + middle), (1, 0), right - left + width),
        ((left - middle, bottom + CONT_PITCH), (0, 1), top - bottom - CONT_PITCH),
        ((right + middle, bottom + CONT_PITCH), (0, 1), top - bottom - CONT_PITCH),
    ]
    if run:
        del rows[0]
        last = (left + right) / 2 - run / 2 - CONT_SIZE / 2
        count = int((last - left + middle) / CONT_PITCH + 1e-6) + 1
        contact_array(cell, last - (count - 1) * CONT_PITCH, bottom - middle, 1, 0, count)
        contact_array(cell, last + run + CONT_SIZE, bottom - middle, 1, 0, count)

    for (x, y), (dx, dy), length in rows:
        contact_array(cell, x, y, dx, dy, int(length / CONT_PITCH + 1e-6))


def grow(inner, amount):
    left, bottom, right, top = inner
    return (left - amount, bottom - amount, right + amount, top + amount)


# CELLS
def quad_cell(layout, gates=True):
    cell = layout.create_cell("swgm_core_quad")
    box(cell, ACTIV, *QUAD_ACTIV)
    box(cell, PSD, -0.2, -0.2, 4.2, 2.2)
    box(cell, NWELL, -0.6, -0.6, 4.6, 2.6)
    if gates:
        for x in (0.8, 1.6, 2.4, 3.2):
            box(cell, GATPOLY, x - 0.065, -0.3, x + 0.065, 2.3)
    return cell


def switch_cell(layout, gates=True):
    """A pMOS with a tie ring of its own, beside the rings."""
    cell = layout.create_cell("swgm_core_switch")
    box(cell, ACTIV, 0.0, 0.0, 2.0, 1.0)
    box(cell, PSD, -0.2, -0.2, 2.2, 1.2)
    box(cell, NWELL, -1.6, -1.6, 3.6, 2.6)
    if gates:
        box(cell, GATPOLY, 0.935, -0.3, 1.065, 1.3)
    inner = (-0.8, -0.8, 2.8, 1.8)
    frame(cell, ACTIV, inner, 0.4)
    frame(cell, METAL1, inner, 0.4)
    contact_rows(cell, inner, 0.4)
    return cell


def load_cell(layout, gates=True):
    cell = layout.create_cell("swgm_core_load")
    if gates:
        box(cell, GATPOLY, 0.0, 0.0, 0.5, 3.0)
    box(cell, PSD, -0.2, -0.2, 0.7, 3.2)
    return cell


def nwell_ring(
    cell, inner=NWELL_INNER, width=RING_WIDTH, gap=0.0, metal_gap=0.0, contacts=True, metal=True, run=0.0,
    single_contact=False,
):
    frame(cell, ACTIV, inner, width, gap)
    if metal:
        frame(cell, METAL1, inner, width, metal_gap, gap_side="left")
    if single_contact:
        contact_array(cell, inner[0] - width / 2, inner[1] - width / 2, 1, 0, 1)
    elif contacts:
        contact_rows(cell, inner, width, run)


def nwell_cover(cell, inner=NWELL_INNER, width=RING_WIDTH):
    box(cell, NWELL, *grow(inner, width + 0.5))


def substrate_ring(cell, inner=SUBSTRATE_INNER, width=RING_WIDTH, gap=0.0, contacts=True, run=0.0):
    frame(cell, ACTIV, inner, width, gap)
    frame(cell, PSD, grow(inner, -0.2), width + 0.4)
    frame(cell, METAL1, inner, width)
    if contacts:
        contact_rows(cell, inner, width, run)


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    trans = db.DTrans(rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


# LAYOUTS
def core(
    nwell_rings=({},), nwell_inner=NWELL_INNER, cover=True, substrate=True, substrate_inner=None,
    substrate_gap=0.0, substrate_run=0.0, gates=True, quads=((0.0, 0.0),), poly_cut=False,
):
    """Quad, rings and neighbours. The well and the substrate ring follow nwell_inner unless given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    quad = quad_cell(layout, gates)
    for x, y in quads:
        place(top, quad, x, y)

    for ring in nwell_rings:
        nwell_ring(top, **{"inner": nwell_inner, **ring})
    if cover:
        nwell_cover(top, nwell_inner)
    if substrate_inner is None:
        substrate_inner = grow(nwell_inner, 2.0)
    if substrate:
        substrate_ring(top, substrate_inner, gap=substrate_gap, run=substrate_run)
    if poly_cut:
        box(top, GATPOLY, -2.2, 1.0, -1.3, 1.13)

    aside = substrate_inner[2] + 3.5
    place(top, switch_cell(layout, gates), aside, 0.0)
    place(top, load_cell(layout, gates), aside, -5.0)
    return layout


def hierarchical_core():
    """Quad and rings one level down, mirrored and rotated on the way to the top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    centre = layout.create_cell("swgm_core_centre")
    rings = layout.create_cell("swgm_core_rings")

    place(centre, quad_cell(layout), 0.0, 2.0, mirror=True)
    nwell_ring(rings)
    nwell_cover(rings)
    substrate_ring(rings)
    place(centre, rings)

    place(top, centre, 20.0, 5.0, rotation=1)
    place(top, switch_cell(layout), 28.0, 0.0)
    place(top, load_cell(layout), 28.0, -5.0)
    return layout


def swapped_rings():
    """Substrate ring next to the quad and the N-well ring outside it, each in a well of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    place(top, quad_cell(layout))
    substrate_ring(top, inner=NWELL_INNER)
    nwell_ring(top, inner=SUBSTRATE_INNER)
    frame(top, NWELL, grow(SUBSTRATE_INNER, -0.5), RING_WIDTH + 1.0)
    return layout


def other_well():
    """Quad in the small well of its own cell, ring in a separate annular well around it."""
    layout = core(cover=False)
    frame(layout.cell("swgm_core"), NWELL, grow(NWELL_INNER, -0.3), RING_WIDTH + 0.8)
    return layout


def rows_cell(layout):
    """Two pMOS rows with room between them for an N-well tie strip."""
    cell = layout.create_cell("swgm_core_quad")
    for bottom in (0.0, 2.0):
        box(cell, ACTIV, 0.0, bottom, 4.0, bottom + 1.0)
        box(cell, PSD, -0.2, bottom - 0.2, 4.2, bottom + 1.2)
        for x in (0.8, 1.6, 2.4, 3.2):
            box(cell, GATPOLY, x - 0.065, bottom - 0.3, x + 0.065, bottom + 1.3)
    return cell


def strip_and_tails():
    """One well holds the quad, a tie strip between its rows and the tails outside the N-well ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    place(top, rows_cell(layout))
    nwell_ring(top, inner=(-1.0, -1.0, 5.0, 4.0))

    # Tie strip
    box(top, ACTIV, 0.2, 1.4, 3.8, 1.6)
    box(top, METAL1, 0.2, 1.4, 3.8, 1.6)
    contact_array(top, 0.5, 1.5, 1, 0, 7)

    # Tails
    box(top, ACTIV, 7.0, 0.0, 9.0, 3.0)
    box(top, PSD, 6.8, -0.2, 9.2, 3.2)
    box(top, GATPOLY, 7.935, -0.3, 8.065, 3.3)

    well = (-2.0, -2.0, 10.0, 5.0)
    box(top, NWELL, *well)
    substrate_ring(top, inner=grow(well, 0.6))
    return layout


def without_quad(keep_cell):
    layout = core()
    quad = layout.cell("swgm_core_quad")
    top = layout.cell("swgm_core")
    for instance in list(top.each_inst()):
        if instance.cell_index == quad.cell_index():
            instance.delete()
    if not keep_cell:
        layout.delete_cell(quad.cell_index())
    return layout


def widen(reference, inner, side, gap):
    """`inner` with the edge on `side` moved to `gap` outside the same edge of `reference`."""
    left, bottom, right, top = inner
    if side == "left":
        left = reference[0] - gap
    elif side == "bottom":
        bottom = reference[1] - gap
    elif side == "right":
        right = reference[2] + gap
    elif side == "top":
        top = reference[3] + gap
    else:
        raise ValueError(f"no side {side}")
    return (left, bottom, right, top)


def nwell_space(gap, side="right"):
    """Quad Activ to N-well ring inner edge is `gap` on one side and 1.5 um elsewhere."""
    return core(nwell_inner=widen(QUAD_ACTIV, NWELL_INNER, side, gap))


def substrate_space(gap, side="right"):
    """NWell to substrate ring inner edge is `gap` on one side and 1.0 um elsewhere."""
    well = grow(NWELL_INNER, RING_WIDTH + 0.5)
    return core(substrate_inner=widen(well, grow(well, 1.0), side, gap))


INNER = {"inner": (-1.0, -1.0, 5.0, 3.0), "width": 0.3}  # 0.2 um inside the standard ring
BARE = {"contacts": False, "metal": False}

CASES = {
    "ring_pass": lambda: core(),
    "ring_pass_hierarchy": hierarchical_core,
    "ring_double_inner_bare": lambda: core(nwell_rings=({}, {**INNER, **BARE})),
    "ring_double_outer_bare": lambda: core(nwell_rings=(BARE, INNER)),
    "ring_nwell_gap": lambda: core(nwell_rings=({"gap": 0.5},)),
    "ring_nwell_gap_1dbu": lambda: core(nwell_rings=({"gap": 0.001},)),
    "ring_nwell_gap_5nm": lambda: core(nwell_rings=({"gap": 0.005},)),
    "ring_nwell_gap_1900nm": lambda: core(nwell_rings=({"gap": 1.9},)),
    "ring_nwell_gap_2100nm": lambda: core(nwell_rings=({"gap": 2.1},)),
    "ring_nwell_poly_cut": lambda: core(poly_cut=True),
    "ring_rings_swapped": swapped_rings,
    "ring_substrate_gap": lambda: core(substrate_gap=0.5),
    "ring_nwell_missing": lambda: core(nwell_rings=()),
    "ring_substrate_missing": lambda: core(substrate=False),
    "ring_nwell_no_cont": lambda: core(nwell_rings=({"contacts": False},)),
    "ring_nwell_metal_gap": lambda: core(nwell_rings=({"metal_gap": 0.5},)),
    "ring_quad_pokes_10nm": lambda: core(nwell_rings=({"inner": (-1.5, -1.5, 3.99, 3.5)},)),
    "ring_quad_touches": lambda: core(nwell_rings=({"inner": (-1.5, -1.5, 4.0, 3.5)},)),
    "ring_quad_clear_1dbu": lambda: core(nwell_rings=({"inner": (-1.5, -1.5, 4.001, 3.5)},)),
    "ring_two_quads_second_bare": lambda: core(quads=((0.0, 0.0), SECOND_QUAD)),
    "ring_two_quads_first_bare": lambda: core(quads=(SECOND_QUAD, (0.0, 0.0))),
    "ring_no_gatpoly": lambda: core(gates=False),
    "ring_no_quad": lambda: without_quad(keep_cell=False),
    "ring_quad_unplaced": lambda: without_quad(keep_cell=True),
    "ring_nwell_other_well": other_well,
    "ring_nwell_far_40um": lambda: core(nwell_inner=grow(QUAD_ACTIV, 40.0)),
    "ring_nwell_one_cont": lambda: core(nwell_rings=({"single_contact": True},)),
    "ring_pass_strip_tails": strip_and_tails,
    "ring_nwell_space_4900nm": lambda: nwell_space(4.9),
    "ring_nwell_space_5100nm": lambda: nwell_space(5.1),
    "ring_substrate_space_4900nm": lambda: substrate_space(4.9),
    "ring_substrate_space_5100nm": lambda: substrate_space(5.1),
    "ring_nwell_space_left_4900nm": lambda: nwell_space(4.9, "left"),
    "ring_nwell_space_left_5100nm": lambda: nwell_space(5.1, "left"),
    "ring_nwell_space_top_4900nm": lambda: nwell_space(4.9, "top"),
    "ring_nwell_space_top_5100nm": lambda: nwell_space(5.1, "top"),
    "ring_nwell_space_bottom_4900nm": lambda: nwell_space(4.9, "bottom"),
    "ring_nwell_space_bottom_5100nm": lambda: nwell_space(5.1, "bottom"),
    "ring_substrate_space_left_4900nm": lambda: substrate_space(4.9, "left"),
    "ring_substrate_space_left_5100nm": lambda: substrate_space(5.1, "left"),
    "ring_substrate_space_top_4900nm": lambda: substrate_space(4.9, "top"),
    "ring_substrate_space_top_5100nm": lambda: substrate_space(5.1, "top"),
    "ring_substrate_space_bottom_4900nm": lambda: substrate_space(4.9, "bottom"),
    "ring_substrate_space_bottom_5100nm": lambda: substrate_space(5.1, "bottom"),
    "ring_nwell_extension_5900nm": lambda: core(nwell_rings=({"run": 11.8},), nwell_inner=WIDE_INNER),
    "ring_nwell_extension_6100nm": lambda: core(nwell_rings=({"run": 12.2},), nwell_inner=WIDE_INNER),
    "ring_substrate_extension_5900nm": lambda: core(substrate_inner=WIDE_SUBSTRATE_INNER, substrate_run=11.8),
    "ring_substrate_extension_6100nm": lambda: core(substrate_inner=WIDE_SUBSTRATE_INNER, substrate_run=12.2),
}


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False  # keeps the output byte-stable
    options.gds2_libname = "make_ring_cases"
    layout.write(str(path), options)


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, build in CASES.items():
        path = folder / f"{name}.gds"
        save(build(), path)
        written.append(path)

    garbled = folder / "ring_garbled_text.gds"
    garbled.write_text("Not a GDS stream. Written by make_ring_cases.py as a garbled input.\n")
    written.append(garbled)

    empty = folder / "ring_empty.gds"
    empty.write_bytes(b"")
    written.append(empty)

    truncated = folder / "ring_truncated.gds"
    whole = (folder / "ring_pass.gds").read_bytes()
    truncated.write_bytes(whole[: len(whole) // 2])
    written.append(truncated)
    return written


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for path in write_cases(target):
        print(f"{path} ({path.stat().st_size} bytes)")
